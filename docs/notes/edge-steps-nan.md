# Stops at digital edges: a NaN after long steps across a threshold

After the DC servo joined the top cell, the drawn core's sign-off lost its gain run at slow_cold:
`signoff sim signoff/core.toml gain --corner slow_cold` stopped with "Timestep too small; time =
8.0003e-05, timestep = 6.25e-18: trouble with node "iref"" (2026-12-24, 11 s). 80 us is where the
bench raises chop_en. The channel configuration's gain run and the core's runs at typ and fast_hot
completed.

## Cause

These findings come from scratch copies of the failing deck, run with ngspice directly. A
preloaded library trapped the first invalid floating-point operation and logged, for every time
point, how many times the circuit was loaded. It wrapped the transistor model's evaluation and left
ngspice and signoff unchanged.

- chop_en was a 10 ns ramp written as one PWL segment. ngspice restarts after a breakpoint at a
  tenth of the segment and then doubles its step, so the steps were 1, 2 and 4 ns. The 4 ns step,
  80.003 to 80.007 us, moved chop_en from 0.32 to 0.76 V. That crosses the input threshold of the
  enable synchroniser (the sg13g2_dfrbp_1 in the clock generator) while its clock is high.
- Newton did not converge on that step. The flop's internal nodes swung beyond the rails (db to
  2.1 V, net2 to 5.6 V), then to hundreds of volts and 1e9 V. The PSP model of one of the flop's
  transistors (xensync.x31) then returned NaN, which the trap caught.
- Each attempt ran 101 loads. With itl4 set to 3 or 30, or itl1 to 10, the count was still 101.
  ngspice cut the step by 8 each time, but every retry started from the last iterate, which was NaN.
  So every step down to 6.25e-18 s failed. With `set ngdebug`, ngspice reported "non-convergence,
  node iref is nan": iref is named only because it is the first node of the matrix.
- The same step was hard in every run. In scratch copies at slow_cold that moved chop_en to 79.5 and
  80.5 us, it took 32 and 47 loads, and converged. At 80 us it took 16 at typ and 19 at fast_hot.
  The cal and orst fall at 50 us behaved the same way: at slow_cold one attempt ran out at 101 loads,
  and the retry took 55.

The clock edges have the same exposure. With the mode lines fixed alone (attempt 1, below), the
whole-run load counts were:

- slow_cold: 602 steps took 20 loads or more, 100 took 50 or more, and 67 attempts ran out at 101.
  One of these came on every falling clock edge, 5.2 ns after its start, none of them producing NaN.
- typ: 641 steps took 20 or more, and 3 attempts ran out.
- fast_hot: the run stopped at the 34th rising edge, 16.1743 ms. The first NaN came in the servo's
  output chopper (xservo.xchd), 10.1 ns after the edge's start. The clock generator's make-before-break
  chain diverged on a 0.68 ns step: lapdly1, lap2, co2mid and co2b, with co2b's iterate reaching 2e4 V.

The hard steps fall in two places on every edge:
- on the edge itself (2.6 to 5.2 ns after its start), where the input gates cross their threshold;
- 10 to 18 ns after it, where the gap and lap delays flip the phase drivers. Each phase driver is an
  inverter fed by a slow MIM-loaded node inside a cross-coupled loop.

So the stop is not a fault of the circuit or of the reference line. The servo's arrival only moved
the time steps, and its chopper switches are among the devices that the clock phases drive.

## Fix

The gain bench controls ngspice's steps at its digital edges. Every waveform is unchanged; only
breakpoints are added:
- The cal, orst and chop_en edges (10 ns through 1 kOhm, as before) have a corner every 1 ns on the
  same ramp.
- Up to 30.6 ms, the chopper clock's edges (7.45 ns) are written in ten pieces, with corners 1 ns
  apart for 25 ns after each edge. zanchop/clocks.py writes them (REFINE).

After each corner ngspice starts at a tenth of the next segment, so the steps through these
transitions stay near 0.4 ns. No simulator option changed: reltol=1e-4 and trtol=7 as before.

Scratch counts over the first 6 ms, the mode lines fixed in all three:

| clock edges | slow_cold: >=20 / >=50 / ran out | typ | fast_hot |
|---|---|---|---|
| one piece (as before) | 101 / 26 / 13 | 123 / 2 / 0 | 91 / 1 / 1 |
| ten pieces | 43 / 0 / 0 | 36 / 7 / 0 | 23 / 1 / 1 |
| five pieces, 20 corners 1 ns apart | 11 / 0 / 0 | 13 / 1 / 0 | 46 / 1 / 1 |
| ten pieces, 25 corners 1 ns apart (chosen) | 0 / 0 / 0 | 2 / 1 / 0 | 1 / 1 / 1 |

The attempt that ran out at fast_hot, and the 68-load step at typ, come 1.5 and 2.9 us into the
supply ramp. The first 50 us of the bench are the same in every version, and those steps converge
on the retry.

## Runs (2026-12-24)

| attempt | command | slow_cold | typ | fast_hot | wall |
|---|---|---|---|---|---|
| before | `signoff sim signoff/core.toml gain --corner slow_cold` | stopped at 80.003 us | | | 11 s |
| 1: mode lines in 1 ns pieces | `signoff sim signoff/core.toml gain --corner slow_cold,typ,fast_hot -j 3` | 40.089 dB | 40.113 dB | stopped at 16.1743 ms | 306 s |
| 2: and the clock's edges refined | same | 40.0893 dB | 40.1126 dB | 39.991 dB | 313 s (ngspice 293, 295, 308 s) |
| 2, channel configuration | `signoff sim signoff/zanchop.toml gain --corner typ,slow_cold,fast_hot -j 3` | 40.0893 dB | 40.1129 dB | 39.991 dB | 322 s (ngspice 310, 306, 320 s) |

Before the change, the channel configuration gave 40.1128 dB at typ, so the bench change moved it by
0.0001 dB. The attempt-2 decks of the core configuration were also run again in scratch with the
trap on invalid operations. All three corners ran their 30.5 ms without a NaN, with 47,800 to 49,000
time points (about 35,000 with the mode lines alone). After the first 4 us, no step at any corner
took 20 loads or more; the most at slow_cold was 16. The wall time per corner stayed near 5 minutes.

## What is not covered

- The other benches (band, zin, channel, cmrr, eoffset, power, startup) still have one-piece edges on
  their clocks and mode lines, so they carry the same exposure. They were not changed or run here.
- The 250 ms long run keeps one-piece clock edges after 30.6 ms, which keeps the bench near 170 kB.
  It was not run again.
