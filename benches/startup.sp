* zanchop start-up: 10 us supply ramp with rst_n held low; the FSM holds reset mode
.include cells/zanchop.sp
.include cells/calfsm.sp

.model calfsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

vsup vdd 0 pwl(0 0 10u {vdd})
* the reference current comes up with the supply: an ideal 100 nA into an unpowered chip
* would lift iref above vdd
iref vdd iref pwl(0 0 10u 100n)

* chopper clock and FSM clock running from the start
vclk clksrc 0 pulse(0 {vdd} 0 10n 10n 244.13u 488.28u)
rclk clksrc clkch 1k
v32k c32src 0 pulse(0 {vdd} 0 10n 10n 15.25u 30.52u)
r32k c32src clk32k 1k
rrst rst_n 0 1k

* electrodes at rest, 10 kOhm each, body to vcm
rbody vcm body 10k
relp body inp 10k
reln body inn 10k

xdut inp inn outp outn vcm iref clkch cal orst chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xfsm rst_n clk32k cmp cal orst chop_en strobe t4 t3 t2 t1 t0 done range vdd 0 calfsm
xdoneload doneb done vdd 0 sg13g2_buf_1
xrangeload rangeb range vdd 0 sg13g2_buf_1

.control
save v(vdd) v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.cip) v(xdut.cin) v(xdut.itail)
tran 0.2u 600u 0 1u uic
write startup.raw v(vdd) v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.cip) v(xdut.cin) v(xdut.itail)
.endc
.end
