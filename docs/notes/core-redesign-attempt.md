# Core redesign for noise, and the biased vg path: the first attempt

Both have since been rebuilt and are in the design: the core from the sizes below in
`cells/core.sp`, with its output common mode at vdd/2 and 2u/8u boosters (output-common-mode.md),
and a biased element with a driven gate line (biased-element.md). The stops at chopper edges that
this note describes came largely from the bench clocks (reference-line-stall.md).

A redesign of the core for noise in both domains and a biased pseudo-resistor element for the vg
path and Rfb were built and measured, but the whole channel with both did not run its running
benches through, so neither is in this design. This note keeps what was built, what it measured
and why it stopped, so that the next attempt starts from it.

## The core

| group | first cut (this design) | redesign |
|---|---|---|
| input pair, each | 4u/1u, 2 fingers | 30u/3u, 4 fingers (90 um2) |
| fold sinks, each side | 9 x 2u/8u on the bias line | 9 x 2u/16u on a gate line of their own (1u/4u pmos into a 2u/16u diode) |
| output sources, each side | 3 x 1u/4u, after CHout | 3 x 2u/8u behind a pmos chopper clocked with CHout, so their flicker is chopped |
| boosters | 1u/2u on the cascode source, load 1u/8u | 0.5u/8u on the fold node ahead of CHout, load 1u/8u, driving the cascode gates through an nmos chopper |
| pmos cascodes | 2u/1u | 8u/2u |
| arrays | m= on kit devices | repeated instances |

Held noise estimate of the redesign (runs outside CI, held .noise with the vg path and Rfb as
ideal resistors): 2.10 uVrms at typ, 2.36 at fast_hot, 2.01 at slow_cold; baseband part (devices
after the last chopper, 0.5 to 300 Hz) 0.17 uVrms at fast_hot. The first cut gives 6.73 uVrms at
typ on the noise bench. The gain bench gave 40.20 dB at typ on the redesign with the first cut's
diode-connected vg path, and a 300 Hz tone with the choppers running was 1.81 dB under 40 Hz
(2.86 dB on the first cut).

Boosters of 2u/32u with 4u/32u loads rang from rail to rail at 1.62 MHz before any chopper edge
(booster outputs 1.26 V peak to peak, fold nodes 0.42 V; scratch copy of the gain deck, typ), so
every transient crawled. 0.22 pF on each booster output, or the 0.5u/8u boosters above, stopped
it (150 us runs, typ).

## The biased element

One pmos of 0.15 um width, its gate on a line prg held by a replica (384 fingers of 0.15u/1u with
source and well at vcm, its drain on an nmos diode, its current mirrored against a 2 nA sink taken
from the reference), its well at the element's own b terminal. One element at the replica's
current measured 55, 61 and 72 GOhm at slow_cold, typ and fast_hot: a spread of 1.3, against about
3000 for the two-terminal stack. Rfb as four elements of 28 um a side in series measured 1132 GOhm
at slow_cold and 2339 GOhm at its highest corner (pseudores bench, chord at the vg end).

What stopped it:
- Held operating points: with Rc of 40 elements a side (1.5 GOhm) none converged; with 8 a side
  (7.5 GOhm) typ converged (vg - vcm 8.1 mV), slow_cold did not. Rfb / Rc of several hundred
  multiplies any imbalance at vg into the held output.
- Running transients stopped with "Timestep too small" at chopper edges. An Rfb string of 32
  short elements stopped the gain deck at 2.014 ms (typ); four 24 um elements, or ideal
  resistors, let it run through. Then the vg path's elements did the same through prg: with the
  16 Rc elements as ideal resistors, or 5 pF on prg, one 8 ms deck ran through, but the same
  5 pF still left the eoffset deck stopping at 2.0 and 4.0 ms for other offsets (typ).
- Rc of 8 a side carries about 7.6 pA with vg 30 mV above vcm; the redesigned pair's gate current
  is 5 to 16 pA (typ to fast_hot).

Next: a stiff prg (a low-impedance buffer rather than a capacitor), Rc sized for the gate current
with Rfb / Rc bounded, and the held benches run with the trim DAC's exact zero.
