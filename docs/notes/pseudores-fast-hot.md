# Pseudo-resistor falls below 1 TOhm at fast_hot

The feedback pseudo-resistor (`pseudores`, four PMOS elements in two back-to-back pairs, each
0.15 um by 10 um) measures, as the chord V/I at 10 mV and 50 mV (pseudores bench, schematic):

| corner | 10 mV | 50 mV |
|---|---|---|
| typ | 3.44 TOhm | 3.58 TOhm |
| slow_cold | 68.5 TOhm | 78.2 TOhm |
| fast_hot | 38 GOhm | 40 GOhm |

At fast_hot the element's leakage rises about 90 times over typ. Rfb of 38 GOhm adds
1/(4 fch Rfb), about 3.2 fF, to each 95.2 fF Cfb in the chopped domain, a gain loss near 0.29 dB,
and moves the held-chopper high-pass corner to about 44 Hz.

Status: open. The 1 TOhm target at fast_hot is missed by a factor of 26, which stacking more
elements cannot close alone. The next candidates are elements biased off harder (a gate held a
few hundred millivolts above the source by a replica) or a switched-capacitor bleed synchronised
to the chopper. Until one is built, the gain row at fast_hot carries this loss.
