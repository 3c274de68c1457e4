# Output common mode at vcm left the NMOS cascodes in triode

With the redesigned core's outputs held at vcm by the CMFB, the held operating point at slow_cold
(scratch copy of the stability bench with the vg path and Rfb as ideal resistors, 2026-12-23) put
the fold nodes at 0.31 V, set by the 0.5u/8u boosters' VGS, and the outputs at 0.35 V. The NMOS
cascodes had 44 mV across them against a saturation voltage of 104 mV, so they sat in triode with
no signal at all, and the low output peak at 5 mVpp (0.14 V under the output common mode, ripple
included) was far under the floor. At typ the outputs were 73 mV above the floor. The 40 Hz gain
at 1 mVpp still met its row, but the loop gain fell with the output level.

The PMOS side had room to spare: the output sources' drains sat at 0.93 V at slow_cold, so the
ceiling (less the PMOS cascodes' saturation voltage) was 0.83 V.

Fix: the core sets its output common mode at vdd/2 from its own stack of four equal PMOS diodes,
each in its own well, and the CMFB pair is 4u/1u so that its tail keeps its VSD with the outputs
there. The boosters are 2u/8u, which lowers the fold nodes by about 70 mV. Held operating points
of the same scratch decks:

| corner | fold node | floor | outputs | ceiling |
|---|---|---|---|---|
| slow_cold | 0.239 V | 0.341 V | 0.495 V | 0.832 V |
| typ | 0.189 V | 0.301 V | 0.581 V | 0.931 V |
| fast_hot | 0.128 V | 0.255 V | 0.646 V | 1.024 V |

The floor is the fold node plus the NMOS cascode's saturation voltage, the ceiling the output
sources' drain less the PMOS cascode's. At slow_cold the low peak at 5 mVpp keeps 14 mV above the
floor. The outputs now sit 50 to 80 mV above vg, and Rfb carries that voltage in every phase, so
the vg path also carries Rfb's current at that bias.
