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

## Stalls at the clock's rising edges

With trtol=10 the stall came back in new decks, each time at the start of a rising edge of the
2.048 kHz clock and at the same time in repeated runs: the zin bench with charge meters stopped at
5.47108 ms at typ, the first zin deck with the trim DAC's new units at 6.93592 ms, and the gain
bench with the first extracted core at 6.93592 ms, each with a time step of 6.25e-18 s, an eighth
of ngspice's smallest step (1e-11 of the 5 us maximum). A step that small leaves the tens of pF
of the channel against TOhm elements beyond double precision, so Newton cannot converge at any
node and the one named is incidental. The same zin deck ran through with any of trtol=7,
chgtol=1e-16, abstol=1e-13 or vntol=1e-7 (scratch runs at typ), and ran through at all three
corners with trtol=7 and xtrtol=7, ngspice's default, which the project now uses; a bench took
about a fifth longer. A 1 pF pad and wire capacitance on the benches' reference pin stays.
