* title
.include cells/zanchop.sp
.include cells/core.sp
.control
tran 1u 1m
.endc
.end
