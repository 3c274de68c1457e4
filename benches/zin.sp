* zanchop input impedance at 50 Hz, choppers and boost running
.include cells/zanchop.sp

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

* chopper clock, 7.5 ns edges through 1 kOhm
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
.include benches/clocks/zin.inc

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

* electrodes: 4 mVpp differential at 50 Hz from 3 ms, rel each (10 kOhm, then 4 MOhm), body to vcm
.param rel=10k
rbody vcm body 10k
vsigp sigp body sin(0 1m 50 3m)
vsign sign body sin(0 -1m 50 3m)
vip sigp elp 0
vin sign eln 0
relp elp inp {rel}
reln eln inn {rel}

* charge meters: each pin's current integrated on 1 pF, 1 mV a femtocoulomb
* The current is a train of charge packets at the chopper edges; its integral, taken by the
* simulator with the circuit's own steps, is the quantity that stays far above the tolerances.
fqp 0 qp vip 1
cqp qp 0 1p
fqn 0 qn vin 1
cqn qn 0 1p

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

.control
* steps of at most 4 us: with 5 us the record at slow_cold stopped with 'Timestep too small' at a
* clock edge (6.41 ms), with 4 us all three corners ran through (docs/notes/reference-line-stall.md)
save v(inp) v(inn) v(sigp) v(sign) v(qp) v(qn)
tran 2u 23m 0 4u uic
write zin.raw v(inp) v(inn) v(sigp) v(sign) v(qp) v(qn)

* division: 4 MOhm electrodes drop about 5% of the tone, far above the tolerances, and still let
* each Cin settle within a chopper half period (40 us against 244 us)
alterparam rel=4meg
reset
save v(inp) v(inn) v(sigp) v(sign) v(qp) v(qn)
tran 2u 23m 0 4u uic
write zin_division.raw v(inp) v(inn) v(sigp) v(sign) v(qp) v(qn)
.endc
.end
