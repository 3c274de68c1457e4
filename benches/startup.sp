* zanchop start-up: 10 us supply ramp with rst_n held low; the FSM holds reset mode
.include cells/zanchop.sp
.include cells/calfsm.sp

.model calfsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"]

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

* chopper clock and FSM clock running from the start
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
* clock vclk: written by python3 -m zanchop.clocks
vclk clksrc 0 pwl(0 0 7.4505805969238281e-09 {vdd} 0.000244140625 {vdd} 0.00024414807558059692 0
+ 0.00048828125 0 0.00048828870058059692 {vdd} 0.000732421875 {vdd} 0.00073242932558059692 0)
* end of clock
rclk clksrc clkch 1k
* clock v32k: written by python3 -m zanchop.clocks
v32k c32src 0 pwl(0 0 7.4505805969238281e-09 {vdd} 1.52587890625e-05 {vdd}
+ 1.5266239643096924e-05 0 3.0517578125e-05 0 3.0525028705596924e-05 {vdd} 4.57763671875e-05 {vdd}
+ 4.5783817768096924e-05 0 6.103515625e-05 0 6.1042606830596924e-05 {vdd} 7.62939453125e-05 {vdd}
+ 7.6301395893096924e-05 0 9.1552734375e-05 0 9.1560184955596924e-05 {vdd}
+ 0.0001068115234375 {vdd} 0.00010681897401809692 0 0.0001220703125 0 0.00012207776308059692 {vdd}
+ 0.0001373291015625 {vdd} 0.00013733655214309692 0 0.000152587890625 0
+ 0.00015259534120559692 {vdd} 0.0001678466796875 {vdd} 0.00016785413026809692 0
+ 0.00018310546875 0 0.00018311291933059692 {vdd} 0.0001983642578125 {vdd}
+ 0.00019837170839309692 0 0.000213623046875 0 0.00021363049745559692 {vdd}
+ 0.0002288818359375 {vdd} 0.00022888928651809692 0 0.000244140625 0 0.00024414807558059692 {vdd}
+ 0.0002593994140625 {vdd} 0.00025940686464309692 0 0.000274658203125 0
+ 0.00027466565370559692 {vdd} 0.0002899169921875 {vdd} 0.00028992444276809692 0
+ 0.00030517578125 0 0.00030518323183059692 {vdd} 0.0003204345703125 {vdd}
+ 0.00032044202089309692 0 0.000335693359375 0 0.00033570080995559692 {vdd}
+ 0.0003509521484375 {vdd} 0.00035095959901809692 0 0.0003662109375 0 0.00036621838808059692 {vdd}
+ 0.0003814697265625 {vdd} 0.00038147717714309692 0 0.000396728515625 0
+ 0.00039673596620559692 {vdd} 0.0004119873046875 {vdd} 0.00041199475526809692 0
+ 0.00042724609375 0 0.00042725354433059692 {vdd} 0.0004425048828125 {vdd}
+ 0.00044251233339309692 0 0.000457763671875 0 0.00045777112245559692 {vdd}
+ 0.0004730224609375 {vdd} 0.00047302991151809692 0 0.00048828125 0 0.00048828870058059692 {vdd}
+ 0.0005035400390625 {vdd} 0.00050354748964309692 0 0.000518798828125 0
+ 0.00051880627870559692 {vdd} 0.0005340576171875 {vdd} 0.00053406506776809692 0
+ 0.00054931640625 0 0.00054932385683059692 {vdd} 0.0005645751953125 {vdd}
+ 0.00056458264589309692 0 0.000579833984375 0 0.00057984143495559692 {vdd}
+ 0.0005950927734375 {vdd} 0.00059510022401809692 0)
* end of clock
r32k c32src clk32k 1k
rrst rst_n 0 1k

* electrodes at rest, 10 kOhm each, body to vcm
rbody vcm body 10k
relp body inp 10k
reln body inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xfsm rst_n clk32k cmp cal orst chop_en strobe t4 t3 t2 t1 t0 done range vdd 0 calfsm
xdoneload doneb done vdd 0 sg13g2_buf_1
xrangeload rangeb range vdd 0 sg13g2_buf_1

.control
save v(vdd) v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.cip) v(xdut.cin) v(xdut.itail)
tran 0.2u 600u 0 1u uic
write startup.raw v(vdd) v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.cip) v(xdut.cin) v(xdut.itail)
.endc
.end
