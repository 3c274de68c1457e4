# Gain bench stalled on the first extracted core

The first extracted core (spines left of the rows, no shield track) stopped the gain bench at typ
with "Timestep too small; time = 0.00693592 ... trouble with node iref", at the 28th chopper edge
(`signoff sim signoff/core.toml gain --corner typ`, 46 s into the run). The same deck with the core
as its schematic ran through at 40.08 dB (146 s), and the extracted core ran through at slow_cold
(40.06 dB) and fast_hot (39.96 dB).

Two scratch copies of the failing deck each ran through at typ: one without the extracted
coupling capacitors on itail, ifold and pcas (40.09 dB), one without those on the chopper clocks
(40.09 dB). So the stall was not a fault of the circuit but the reference line's known numerical
fragility (see reference-line-stall.md), tipped by the new parasitics.

The extraction also showed 29 fF between cmc, the cmfb output, and ifold, the sinks' bias line:
their gate tracks ran side by side over the whole width of both sink rows. A vss track now runs
between them where they share a channel (2.5 fF left). With that layout the gain bench ran through
at typ, 40.09 dB in 163 s. The reference line stays the place to look if a stall comes back.
