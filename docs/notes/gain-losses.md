# The 40 Hz gain, item by item, at each corner

## The gain bench's fit window

The gain bench's tone starts at 3 ms, and the bench fitted the 40 Hz period that starts there. The
closed loop answers the tone's onset with its own corner: with the choppers running that corner is
326 to 385 Hz over the corners (below), a time constant of 0.41 to 0.49 ms, and the onset's
response, about 40/fc or a tenth of the output at the start, is still in a period fitted from the
onset. Fits of one record started at later times (gain runs, schematic, 2026-12-23):

| fit starts after the onset | 0 | 0.5 ms | 1 ms | 1.5 ms | 2 ms | 2.5 ms | 3 ms | 4 ms |
|---|---|---|---|---|---|---|---|---|
| typ, tone at 3 ms, 32 ms record | 40.2255 | 40.2770 | 40.2929 | 40.2976 | 40.2989 | 40.2991 | 40.2990 | 40.2987 |
| slow_cold, tone at 0.5 ms, 31.3 ms record | 40.1919 | 40.2510 | 40.2709 | 40.2773 | 40.2791 | 40.2793 | 40.2790 | 40.2785 |
| fast_hot, tone at 3 ms, 30.5 ms record | 40.1072 | | 40.1697 | | 40.1771 | 40.1786 | | |

From 2.5 ms after the onset, 5.1 time constants at slow_cold, the fit stays within 0.001 dB of
every later start (0.0009 dB at slow_cold, 0.0004 dB at typ; at fast_hot the record ends there, and
the last half millisecond still moved it 0.0015 dB, a step that shrank by a factor near 0.36 each
0.5 ms, which leaves under 0.001 dB). The bench now keeps the tone at 3 ms and ends at 30.5 ms, so
that its last whole period, which the fit takes, starts 2.5 ms after the onset; zanchop/post.py
fails a record whose last period starts earlier. The record is 9% longer than the 28 ms before.
A tone from 0.5 ms fitted from 3 ms would have kept 28 ms, but that deck stopped at typ with
'Timestep too small' at 15.69 ms (node iref) and at slow_cold at 31.31 ms (the slow_cold row above
is that record); the deck with the tone at 3 ms runs through at all three corners.

Gain bench, `signoff sim signoff/zanchop.toml gain --corner CORNER`, schematic, 2026-12-23:

| corner | gain.gain_db | wall time |
|---|---|---|
| typ | 40.2991 dB | 3 min 48 s |
| slow_cold | 40.2783 dB | 4 min 9 s |
| fast_hot | 40.1786 dB | 3 min 38 s |

## The losses

Cin is 105 units' worth of the 95.2 fF feedback unit (cells/zanchop.sp). Each row below names the
run that gave it; all are 2026-12-23, on the schematic.

| item | typ | slow_cold | fast_hot | from |
|---|---|---|---|---|
| Cin, Cfb with cap_cmim's perimeter term | 9996.0, 95.19 fF | 10994.3, 104.58 fF | 8997.7, 85.80 fF | kit model: 1.5 fF/um2 (x1.1 at cap_wcs, x0.9 at cap_bcs) plus 0.04 fF/um at every corner |
| ideal 20 log10(Cin/Cfb) | 40.4247 dB | 40.4342 dB | 40.4132 dB | the ratio: 105.01, 105.13, 104.87 |
| OTA's gain A0 and its pole fp, held | 91.0 dB, 1.13 Hz | 92.2 dB, 0.89 Hz | 77.0 dB, 6.0 Hz | held .ac, vod over vgp - vgn, one pole fitted to the phase at 1 to 5 Hz |
| closed-loop corner fc, choppers running | 360 Hz | 326 Hz | 385 Hz | the gain bench's phase lag at 40 Hz (6.35, 6.99, 5.94 degrees) taken as one pole |
| held fc, for comparison | 404 Hz | 349 Hz | 430 Hz | held .ac, peak less 3 dB |
| finite loop gain, 20 log10(1 + fp/fc) | -0.027 dB | -0.024 dB | -0.134 dB | A0 beta = fc/fp for one pole |
| fc at 40 Hz, 10 log10(1 + (40/fc)^2) | -0.053 dB | -0.065 dB | -0.047 dB | fc running |
| Rfb, 1/(4 fch Rfb) of Cfb at the held small-signal Rfb | (-0.172 dB) | (-0.053 dB) | (-0.142 dB) | held .ac: 64.0, 190.7, 86.5 GOhm; not what the running channel loses, next row |
| Rfb, running: the element against ideal 10 TOhm resistors | +0.028 dB | not run (stopped) | +0.013 dB | gain deck, scratch copies with Rfb ideal: 40.2711, -, 40.1659 dB; 10 TOhm's own 1/(4 fch Rfb) is -0.001 dB |
| itemised gain | 40.373 dB | 40.345 dB, Rfb taken as 0 | 40.245 dB | ideal, the loop-gain and fc rows, the running Rfb row |
| measured | 40.2991 dB | 40.2783 dB | 40.1786 dB | gain bench |
| remainder: chopper charge and gaps | -0.074 dB | -0.067 dB | -0.067 dB | measured less itemised |

Held figures: scratch copies of the stability bench's body (operating point and .ac only, its
options, the gain runs' corner lines and netlists), one a corner, 98 to 106 s each. Each operating
point converged by Newton after ngspice's gmin stepping, with the transient fallback switched off
(optran 1 1 1 0 0 0); outp - outn at the operating point was 0.40, -1.06 and 0.56 mV. Rfb-ideal
figures: scratch copies of the gain deck as signoff wrote it at each corner, xrfbp and xrfbn
replaced by ideal 10 TOhm resistors, 215 s at typ and 228 s at fast_hot; the slow_cold copy
stopped with 'Timestep too small' at 80.0 us (node iref, the chopper enable's edge) and was not
rerun.

What the rows say:

- The wire loads in cells/zanchop.sp do not enter the ratio. The 20 fF on each vg adds to the
  capacitance that divides the feedback (beta), with the pair's gate capacitance, and so sits in
  the loop-gain rows; the 60 fF on cip and cin, 5 fF on the chopper nodes and 150 fF on the
  outputs load driven nodes.
- The OTA is an integrator from about 1 Hz (6 Hz at fast_hot) up: at 40 Hz its gain is 60.0, 59.1
  and 60.4 dB, and the loop gain there, about 9, is what sets fc. Its DC gain, lowest at fast_hot
  (77 dB), costs 0.13 dB there, close to the architecture's -0.16 dB for A0 >= 76 dB.
- Rfb costs nothing with the choppers running (the element reads 0.028 dB above ideal resistors at
  typ, 0.013 dB at fast_hot), although its small-signal resistance is
  far below the 1 TOhm the budget assumes: the outputs sit 91 to 100 mV above vg (held operating
  point; 93 mV averaged over the fitted period in the running scratch run at typ), where the
  element's small-signal resistance is 64 to 191 GOhm, and 1/(4 fch Rfb) of that would cost 0.05
  to 0.17 dB. The running figure is the other way round. A likely reason, not isolated by a run:
  the element is a 280 um channel whose distributed capacitance, with its resistance, gives a time
  constant of milliseconds, so a square wave at 2.048 kHz on the feedback node charges the channel
  near that end and hardly reaches vg. The formula holds for a lumped resistor only.
- The held .ac itself is no measure of the running gain at 40 Hz: held, the vg path Rc (about
  1.1 GOhm) loads the virtual ground at baseband, where Cin's impedance is 400 MOhm, and the held
  response peaks near 40 dB only around 90 Hz (39.87 dB at typ). Running, vg carries the signal at
  2.048 kHz, where Cin's impedance is 7.8 MOhm and Rc does not count.
- The remainder, -0.07 dB at every corner, is what acts only with the choppers running (charge at
  the edges, the gaps), with the error of taking the running phase as one pole for fc. It is
  inside the budget's +-0.1 dB.

## The ratio of 105 units

The gain is met at every corner: 40.30, 40.28 and 40.18 dB, with 0.20, 0.22 and 0.32 dB to the
upper limit and 0.80, 0.78 and 0.68 dB to the lower. The architecture's budget asks for the gain
centred near 40.1 dB at typ and 0.2 dB to each limit: with 105 units typ is 0.20 dB above the
centre and keeps only 0.201 dB to 40.5 dB, so 105 is two units too many for this design. The first
cut needed the 5 extra units for 39.68 dB at a ratio of 100; this design loses less.

A scratch copy of the gain deck at typ with Cin at 103 units (80.79 um square, 9804.6 fF with its
perimeter) gave 40.1336 dB, 0.1655 dB below 105 units where the ratio alone moves 0.167 dB. Scaled
by the same step, 103 units would give about 40.11 dB at slow_cold and 40.01 dB at fast_hot, so
every corner would keep at least 0.37 dB to 40.5 dB and 0.51 dB to 39.5 dB, with typ 0.03 dB from
the centre. The change is Cin's size in cells/zanchop.sp (xcinp, xcinn at 80.79 um and their
comment); it was not made here, and the two other corners were not run with it.

## Taken into the design

Cin is now 103 units (80.79 um square) in cells/zanchop.sp. The figures of the sign-off run with
it are in the README's results.
