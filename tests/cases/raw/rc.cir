rc discharge
r1 out 0 1k
c1 out 0 1u ic=1
.control
set num_threads=1
set filetype=binary
tran 10u 3m uic
write rc.raw v(out)
.endc
.end
