# Input noise in two domains

The redesigned core (30u/3u pair in four fingers, 2u/16u fold sinks, 2u/8u output sources behind
their own chopper, boosters ahead of CHout) meets the noise limit in both domains. Devices ahead of
the last chopper on their path are chopped, and their noise counts around 2.048 kHz, as the
specification's held estimate takes it. The rest keep their noise at baseband while the choppers
run: the NMOS and PMOS cascodes, the CMFB sense and amplifier, what hangs on the outputs, the
switches of the output-side choppers and the servo (the list `UNCHOPPED` in `zanchop/ac.py`).
The noise bench's third sweep (0.5 to 400 Hz, every device's contribution) sums those devices
over 0.5 to 300 Hz, referred to the input by the held gain at 40 Hz, and adds them in root sum to
the held estimate.

## Figures

None of the held benches reaches an operating point with the present vg path and Rfb stack (see
held-operating-point-gate-current.md). Every figure below comes from scratch copies of the noise
bench, 2026-12-23, with the vg path as ideal 2 GOhm resistors (thermal noise included) and Rfb as
ideal 1 TOhm, the rest of the channel as in the project.

| corner | held estimate | density at 2.048 kHz | baseband part | root sum | vg - vcm | gate current a device |
|---|---|---|---|---|---|---|
| typ | 2.11 uVrms | 122 nV/rtHz | 0.29 uVrms | 2.13 uVrms | 21.8 mV | 10.8 pA |
| slow_cold | 2.02 uVrms | 116 nV/rtHz | 0.23 uVrms | 2.03 uVrms | 10.5 mV | 5.2 pA |
| fast_hot | 2.45 uVrms | 141 nV/rtHz | 0.52 uVrms | 2.51 uVrms | 30.7 mV | 15.3 pA |

Limits: 3.0 uVrms held (budget 2.5), 1.2 uVrms baseband (servo 0.5 of it), 3.0 uVrms root sum.

## Held estimate by device group

Input-referred, 2.048 kHz -+ (0.5 to 300 Hz), from a held sweep of 61 points with per-device
contributions (its total equals the bench's 1201-point figure to four digits).

| group | typ | fast_hot |
|---|---|---|
| input pair | 1.66 | 1.94 |
| fold sinks | 0.77 | 0.81 |
| output sources | 0.65 | 0.69 |
| vg path, ideal 2 GOhm | 0.55 | 0.66 |
| CMFB sinks | 0.52 | 0.62 |
| boosters and their loads | 0.13 | 0.48 |
| trim DAC | 0.19 | 0.22 |
| CHin | 0.19 | 0.15 |
| Rfb, ideal 1 TOhm | 0.03 | 0.03 |
| total | 2.11 | 2.45 |

The vg path's share is that of a 2 GOhm resistor. The element that replaces it must carry the
gate current within 30 mV, so it cannot be much above that resistance at fast_hot, and its noise
stays in the budget at about this size.

## Baseband part by device group

| group | typ | slow_cold | fast_hot |
|---|---|---|---|
| PMOS cascodes | 0.29 | 0.23 | 0.45 |
| NMOS cascodes | 0.04 | 0.02 | 0.25 |
| source and booster choppers | 0.02 | 0.02 | 0.03 |
| total | 0.29 | 0.23 | 0.52 |

The cascodes' flicker reaches the output through the conductance of the devices below their
sources. The first cut's output sources alone gave 8.0 uVrms each here, since they sat after
CHout. The servo is not built, so its 0.5 uVrms is not in these figures.

## Pseudo-resistors make noise

A held .noise of each pseudo-resistor alone at zero bias, 1 pF on its node, at typ (scratch deck):
the pseudores cell (Rfb) gives 67 uV/rtHz at 0.1 Hz falling as 1/f, the vg path's diode pair
12 uV/rtHz a device and the CMFB sense pair 20 uV/rtHz a device, flat to their corners near 9 and
3 Hz. Each is the thermal noise of its small-signal resistance (about 18 GOhm for the vg pair,
48 GOhm for the sense pair).
