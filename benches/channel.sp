* zanchop channel: from reset with the calibration FSM in d_cosim, then a 40 Hz tone
* The tone runs from the start, through calibration (it is there in use, too).
.include cells/zanchop.sp
.include cells/calfsm.sp

.model calfsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

* supply, ramped from zero in 10 us: every transient here starts from rest
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the reference: 100 nA from a source with 100 MOhm of output resistance, brought up with the
* supply; an ideal current source would lift iref above vdd in the ramp, and its node stalled
* the transient at chopper edges
vref refsrc 0 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p

* chopper clock 2.048 kHz and FSM clock 32.768 kHz, 7.5 ns edges through 1 kOhm
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
* the host runs the 32.768 kHz clock for 98 cycles (3 ms), past the calibration's 56 (66 when its
* search ends at code 0); the FSM has gated it inside by then, and its edges at the input buffer had
* cost most of the run time
.include benches/clocks/channel.inc

* reset released at 40 us
vrst rstsrc 0 pwl(0 0 40u 0 40.01u {vdd})
rrst rstsrc rst_n 1k

* electrodes: 1 mVpp differential at 40 Hz, 10 kOhm each, body to vcm
rbody vcm body 10k
vsigp sigp body sin(0 0.25m 40 0)
vsign sign body sin(0 -0.25m 40 0)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xfsm rst_n clk32k cmp cal orst chop_en strobe t4 t3 t2 t1 t0 done range vdd 0 calfsm

* loads on the flags
xdoneload doneb done vdd 0 sg13g2_buf_1
xrangeload rangeb range vdd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(outp) v(outn) v(done) v(range) v(t4) v(t3) v(t2) v(t1) v(t0) v(cal) v(strobe) v(cmp) v(rst_n)
tran 2u 29m 0 5u uic
write channel.raw v(inp) v(inn) v(outp) v(outn) v(done) v(range) v(t4) v(t3) v(t2) v(t1) v(t0) v(cal) v(strobe) v(cmp) v(rst_n)
.endc
.end
