* zanchop input charge per chopper half period after a differential step, the boost running
.include cells/zanchop.sp

* supply, ramped from zero in 10 us: every transient here starts from rest
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the reference: 100 nA through 97.7 MOhm, brought up with the supply, as in the other transients
vref refsrc 0 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p

* chopper clock, 7.5 ns edges through 1 kOhm, as explicit PWL corners (zanchop/clocks.py)
.include benches/clocks/zstep.inc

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

* electrodes, 10 kOhm each, body to vcm
* 2 mV differential step in 1 us, halfway between the chopper edges at 2.991 and 3.235 ms, so that
* each half period after it starts with an edge; 0.2 V of output stays well inside the swing
rbody vcm body 10k
vsigp sigp body pwl(0 0 3.1128m 0 3.1138m 1m)
vsign sign body pwl(0 0 3.1128m 0 3.1138m -1m)
vip sigp elp 0
vin sign eln 0
relp elp inp 10k
reln eln inn 10k

* charge meters: each pin's current integrated on 1 pF, 1 mV a femtocoulomb
fqp 0 qp vip 1
cqp qp 0 1p
fqn 0 qn vin 1
cqn qn 0 1p


xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(outp) v(outn) v(qp) v(qn) v(clkch)
tran 2u 6.6m 0 4u uic
write zstep.raw v(inp) v(inn) v(outp) v(outn) v(qp) v(qn) v(clkch)
.endc
.end
