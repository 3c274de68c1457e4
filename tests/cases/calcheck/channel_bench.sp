* a channel bench
.include cells/zanchop.sp
.include cells/calfsm.sp
.model calfsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]
vsup vdd 0 pwl(0 0 10u {vdd})
xdut inp inn outp outn vcm iref t4 t3 t2 t1 t0 vdd 0 zanchop
xdoneload doneb done vdd 0 sg13g2_buf_1
.control
save v(done) v(t4)
tran 2u 29m 0 5u uic
write channel.raw v(done) v(t4)
.endc
.end
