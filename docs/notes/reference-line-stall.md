# Transient stalls on the reference line

The benches stopped at random with "Timestep too small ... trouble with node iref", during the
supply ramp and at chopper edges, at different corners for different option sets. The reference
line carried only the mirror gates and the bench's ideal 100 nA source.

A 1 pF MIM capacitor on the reference line was tried first and made it worse: the kit's cap_cmim
has a 55 mOhm series resistor, whose internal node beside the high-impedance reference line left
the transient still stalling there (eoffset bench at typ with +2 mV). With the capacitor removed,
or replaced by an ideal one, the same deck ran through (runs outside CI).

Fix: no capacitor on the reference line, and the benches feed iref through an output resistance
(see the note on the reference current), with a corner every 0.5 us in the supply ramp.
