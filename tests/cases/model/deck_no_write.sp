* no write
.control
tran 1u 1m
.endc
.end
