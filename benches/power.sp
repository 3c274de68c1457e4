* zanchop supply power in run mode: choppers running, comparator idle, FSM clock gated (the FSM is not in this deck)
.include cells/zanchop.sp

* supply, ramped from zero in 10 us: every transient here starts from rest
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the bench's reference current is drawn from the same rail and counted
* the reference: 100 nA from a source with 100 MOhm of output resistance, brought up with the
* supply; an ideal current source would lift iref above vdd in the ramp, and its node stalled
* the transient at chopper edges
vref refsrc 0 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p

* chopper clock, 7.5 ns edges through 1 kOhm
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
.include benches/clocks/power.inc

* mode lines: a short reset, then run with the choppers on; code at mid scale
vcal calsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rcal calsrc cal 1k
vorst orstsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rorst orstsrc orst 1k
ven ensrc 0 pwl(0 0 80u 0 80.01u {vdd})
ren ensrc chop_en 1k
rstrobe strobe 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* electrodes at rest, 10 kOhm each, body to vcm
rbody vcm body 10k
relp body inp 10k
reln body inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

.control
save v(vdd) vsup#branch
tran 1u 3.05m 0 5u uic
let psup = -v(vdd) * vsup#branch
* four whole chopper periods after two of settling, each edge of every period inside
meas tran pavg avg psup from=1.07656m to=3.02969m
let p_uw = pavg * 1e6
print p_uw
.endc
.end
