* zanchop gain at 40 Hz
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
* up to 30.6 ms (the sign-off record) each edge is written in ten pieces of its ramp, with corners 1 ns
* apart for 25 ns after it: the same waveform, but ngspice's steps stay near 0.4 ns or less while the
* gates and the delayed phases switch (REFINE in zanchop/clocks.py); the long run keeps single-piece
* edges after 30.6 ms

* mode lines: a short reset, then run with the choppers on; code at mid scale
* cal and orst fall at 50 us and chop_en rises at 80 us, each from its source through 1 kOhm; the
* include below holds them with the chopper clock (MODE_LINES in zanchop/clocks.py)
* Each 10 ns edge has a corner every 1 ns on the same straight ramp: ngspice starts each segment at a
* tenth of its length and at most doubles its step, so no step moves a line by 0.05 vdd or more.
* Written as one segment, the steps were 1, 2 and 4 ns, and the 4 ns step moved chop_en by 0.4 vdd
* across the synchroniser's input threshold; at slow_cold Newton wandered there until the transistor
* model returned NaN, and every shorter retry started from it ('Timestep too small' at 80 us; note
* "Stops at digital edges: a NaN after long steps across a threshold").
.include benches/clocks/gain.inc
rstrobe strobe 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* electrodes: 1 mVpp differential at 40 Hz from 3 ms, 10 kOhm each, body to vcm
* the fit (zanchop/post.py) takes the last whole period, 5.5 to 30.5 ms: the closed loop's corner,
* 326 to 385 Hz over the corners, answers the onset with a 0.41 to 0.49 ms time constant, and
* 2.5 ms after the onset the fit reads within 0.001 dB of later windows; the period from the onset
* itself read 0.074 dB low at typ (docs/notes/gain-losses.md)
rbody vcm body 10k
vsigp sigp body sin(0 0.25m 40 3m)
vsign sign body sin(0 -0.25m 40 3m)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

* record length: 30.5 ms in sign-off (the fitted period ends there), 250 ms for the long run outside CI
.param tstop=30.5m
.csparam tstop={tstop}

.control
save v(inp) v(inn) v(outp) v(outn)
tran 2u $&tstop 0 5u uic
write gain.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
