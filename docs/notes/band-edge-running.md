# Band edge with the choppers running

The band bench runs the gain bench's circuit with 1 mVpp at 40 Hz and 1 mVpp at 300 Hz together,
fits both tones at once over the last 40 Hz period and prints the 300 Hz gain less the 40 Hz gain.

| corner | 40 Hz | 300 Hz | band.rolloff_db | held .ac, 300 Hz less 40 Hz | held fc | one pole at fc |
|---|---|---|---|---|---|---|
| typ | 40.27 dB | 38.08 dB | -2.19 | -2.13 | 373 Hz | -2.12 |
| slow_cold | 40.26 dB | 37.70 dB | -2.56 | -2.50 | 336 Hz | -2.49 |
| fast_hot | 40.18 dB | 38.21 dB | -1.96 | -1.86 | 406 Hz | -1.85 |

Band runs: `signoff sim signoff/zanchop.toml band`, schematic, 2026-12-23 (3.5 min each). Held
figures: scratch copies of the stability bench with the vg path at 2 GOhm and Rfb at 1 TOhm
(ideal), same date.

Most of the fall is the closed loop's own corner. The held response is close to one pole
(within 0.02 dB at 300 Hz), and 300 Hz lies at 0.74 to 0.89 of that corner, so the 300 Hz gain is
2 to 2.5 dB down before any chopper acts. The running response falls a further 0.05 to 0.10 dB.
The first cut's core, in the same bench at typ (scratch copy, 2026-12-23), gave 40.17 and
37.36 dB, a fall of 2.81 dB against the 2.51 dB of one pole at its held corner of 333 Hz, an
excess of about 0.3 dB. Its held operating point did not converge in the scratch copy, so its
own held response at 300 Hz was not measured. The figure of 2.86 dB recorded for it before came
from a 300 Hz tone against the gain bench's 40 Hz figure.

Two things made the running response look worse than it is:

- A record fitted from the tone's onset. The gain bench starts its tone at 3 ms and fits the period
  from 3 ms, so the closed loop's response to the onset (0.4 ms time constant) is in the fit: at
  typ it reads 40.195 dB where the same record from 5 ms reads 40.27 dB, and the first version of
  this bench, with both tones from 3 ms, read 39.87 dB at 40 Hz. The band bench starts its tones
  at 1 ms and fits from 3 ms.
- A comparison with one pole at the held -3 dB corner rather than with the held response itself.

What remains of the excess grows from this core (0.05 to 0.10 dB) to the first cut (about
0.3 dB). Of the differences between them, the ones that act only while the choppers run are the
booster position (the first cut's boosters sat after CHout, on the cascode sources, so each edge
swapped a fold node under them; these sit on the fold nodes and follow them through a chopper)
and the output sources' chopper. Neither was isolated by a run. The margin to the -3 dB row is
0.44 dB at slow_cold.
