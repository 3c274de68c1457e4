* zanchop band edge with the choppers running
.include cells/zanchop.sp
* every leaf's schematic: signoff replaces those it lists, drawn or not, and keeps the rest
.include cells/core.sp
.include cells/bias.sp
.include cells/trimdac.sp
.include cells/pseudores.sp
.include cells/chopper.sp
.include cells/calsw.sp
.include cells/clkgen.sp
.include cells/comparator.sp
.include cells/servo.sp

* supply, ramped from zero in 10 us: every transient here starts from rest, not from an operating point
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
.include benches/clocks/band.inc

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

* electrodes: 1 mVpp differential at 40 Hz and 1 mVpp at 300 Hz together, 10 kOhm each, body to vcm
rbody vcm body 10k
vlowp lowp body sin(0 0.25m 40 1m)
vlown lown body sin(0 -0.25m 40 1m)
vsigp sigp lowp sin(0 0.25m 300 1m)
vsign sign lown sin(0 -0.25m 300 1m)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

* the tones start at 1 ms; the fit takes the last 40 Hz period, from 3 ms, after the onset has died away
.control
save v(inp) v(inn) v(outp) v(outn)
tran 2u 28m 0 5u uic
write band.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
