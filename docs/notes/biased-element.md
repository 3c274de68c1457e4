# The biased pseudo-resistor element, Rfb and the vg path

Rfb and the vg common-mode path were diode-connected PMOS: a two-terminal stack of four elements
for Rfb (38.4 GOhm at fast_hot against the 1 TOhm row) and a diode-connected pair for each vg to
vcm, whose resistance spans about 1800 times over the corners, so that at slow_cold no held
operating point converged (design review D3, D8; held-operating-point-slow-cold.md). Both are now
one element on a gate line held by a replica (cells/pseudores.sp, the prg part of cells/bias.sp).

## The element and its gate line

One PMOS of 0.15 um fingers, gate on prg, well on its b end. The bias cell holds prg so that a
replica of 920 fingers of 0.15u/1u with source and well at vcm carries 1.85 nA, about 2 pA a
finger; an element with both ends near vcm then conducts at the same density, so its resistance
follows UT over that current. The replica's drain sits on an nmos mirror compared with 1.85 nA
from the pmos unit line, and the error drives prg through an nmos common-source stage with a
50 nA load and a 2 pF Miller capacitor, with 2 pF on prg. The replica is never diode-connected:
at fast_hot the element needs its gate 0.1 V above its source, where a diode-connected replica
has no drain voltage left and held the elements at 86 GOhm (scratch run, fast_hot).

| corner | prg | vcm | vcm - prg | Rfb at 10 mV | Rfb at 50 mV | Rc at 0 V | vg - vcm at 20 pA | Rfb / Rc |
|---|---|---|---|---|---|---|---|---|
| typ | 0.413 V | 0.480 V | 68 mV | 2788 GOhm | 1641 GOhm | 1.08 GOhm | 15.8 mV | 2572 |
| slow_cold | 0.254 V | 0.434 V | 179 mV | 2336 GOhm | 1241 GOhm | 1.06 GOhm | 15.1 mV | 2211 |
| fast_hot | 0.629 V | 0.528 V | -101 mV | 1837 GOhm | 1450 GOhm | 1.42 GOhm | 20.3 mV | 1291 |

(pseudores bench, schematic, 2026-12-23.) The row rfb takes the lower chord: 1241 GOhm at
slow_cold. The element spreads 1.35 (Rc) to 1.5 (Rfb at 10 mV) over the corners, against about
1800 for the diode-connected pair. The impedance of prg (scratch .ac, three corners) is 10 to
25 kOhm at 10 Hz, 0.3 to 0.7 MOhm at 2 kHz and at most 1 MOhm at any frequency; a
diode-connected replica at the same current would sit near 17 MOhm.

Details that cost a run each:
- Current sources of about 2 nA from the unit line: 0.15u/60u gave 0.77 to 1.61 nA over the
  corners (narrow-width shift); 1u/200u, a composite of 50 units in series, gives 1.85 nA within
  1%, and 1u/100u 3.9 nA within 0.5% (scratch runs at 0.3 V).
- The replica's 1.85 nA drawn from vcm pulled it from 0.432 to 0.372 V at slow_cold (the diode
  stack is weak there); the same current fed into vcm from the unit line puts it back at 0.434 V.
- The element's length scaling is not exact: per um, 0.15u/1u gives 10.8, 10.6 and 14.3 GOhm
  and 0.15u/280u 10.0, 8.4 and 6.6 GOhm at typ, slow_cold and fast_hot, so Rfb / Rc moves from
  2572 to 1291 over the corners.
- With the well of Rfb on the feedback node, the zin deck at typ stopped with 'Timestep too
  small' at 7.87 ms (a chopper edge; the full zin bench the same); with the well on vg, with Rfb
  split into two 140 um elements, or with ideal resistors for Rfb, the same 8.3 ms deck ran
  through (scratch runs, typ). The well is on vg: the feedback node jumps by the output at every
  edge, and no floating node between elements is added. Such stalls move with small changes
  (reference-line-stall.md), so this is a finding, not a proof.

## Operating points

The pseudores bench's operating point converges by Newton with ngspice's gmin stepping at
slow_cold and plainly at typ and fast_hot from the nodesets in the deck; its transient fallback
is switched off (optran), so a failure stops the bench.

With the choppers held, the output carries the input offset times 1 + Rfb/Rc. The held benches
now fail when abs(outp - outn) exceeds 10 mV at the operating point (zanchop/ac.py). On the first
cut's core the noise bench gave -7.6 mV and the stability bench -14.9 mV at typ (2026-12-23),
though the two decks are the same circuit at DC: the outputs are set by fA of unequal current at
vg through Rfb (a 6 fA difference in gate current times 2.8 TOhm gives 15 mV), and Newton stops
within the operating point's reltol of 1e-3 (0.45 mV on each output per update) while it crawls;
abstol 1e-14 and 1e-15 gave the same -14.9 mV on the stability deck, reltol 1e-5 did not converge
(scratch runs, typ). The held vod is therefore known to a few mV only.

## With the redesigned pair

A scratch copy of the core with the pair at 30u/3u, 4 fingers a side (the rest of the first cut
unchanged, Rfb's well still on the feedback node), 2026-12-23:

| bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| noise: gate current a side | 11.0 pA | 5.2 pA | 15.6 pA |
| noise: vg - vcm (row vg_bias) | 9.8 mV | 4.9 mV | 16.9 mV |
| noise: held vod | 3.3 mV | -4.6 mV | -1.0 mV |
| noise: vn (row noise) | 2.60 uVrms | 2.45 uVrms | 2.97 uVrms |
| stability: held vod, fc | -6.8 mV, 386 Hz | | |
| gain | 40.12 dB | | |

Every held operating point converged, slow_cold included.
