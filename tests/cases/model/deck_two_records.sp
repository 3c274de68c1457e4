* two records
v1 a 0 1
.control
save v(a)
tran 1u 1m
write one.raw v(a)
alterparam r=2
reset
tran 1u 1m
write two.raw v(a)
.endc
.end
