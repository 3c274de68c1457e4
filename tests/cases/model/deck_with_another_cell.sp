* t
.include cells/other.sp
