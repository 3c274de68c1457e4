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

The stall came back in new decks, each time at the start of a rising edge of the 2.048 kHz clock,
at the same time in repeated runs, with a time step of 6.25e-18 s (an eighth of ngspice's smallest
step, 1e-11 of the 5 us maximum): with trtol=10 the zin bench with charge meters stopped at
5.47108 ms at typ, the first zin deck with the trim DAC's new units and the gain bench with the
first extracted core at 6.93592 ms; with trtol=7 the 250 ms gain run at typ stopped at 68.9 ms, and
with method=trap at 67.5 ms. Newton failed there at every step size and with up to 100 iterations
(itl4), so raising the iteration limit or the pivot tolerance did nothing; small changes elsewhere
(the reference pin's capacitance, abstol, vntol, chgtol) let the 23 ms zin deck run through but
moved its time steps, which is no proof for the next edge (scratch runs at typ). The node named, iref, is incidental: at such a step the tens of pF of the
channel against TOhm elements are beyond double precision.

Fix: every time of the benches' clock sources is a binary fraction of a second (the chopper clock
has a delay of 2^-14 s, edges of 2^-27 s and a period of 2^-11 s, which is also exactly 2.048 kHz;
the 32.768 kHz clock a period of 2^-15 s), and the step control is ngspice's default trtol=7. The
250 ms gain run at typ then ran to its end in 24 min (40.171 dB over its last 40 Hz period,
scratch run of the gain deck on the design before the core's noise redesign), where the decimal
clock had stopped it at 68.9 ms. With trtol=10 the binary clock alone still stopped the zin deck
at 7.87 ms, so both changes stay. The benches' reference pin keeps its 1 pF of pad and wire.

## What the stall is, and what did not cure it (2026-12-23)

Scratch copies of the zin deck at typ (first-cut core, 2.1 to 8 ms records, 12 to 40 s each),
saving every node up to the stop, show the mechanism: in a quiet stretch, 2 to 4 us before a clock
edge, Newton fails at the 5 us step, at 625 ns and at 78 ns, converges at 9.8 ns, and a few
steps later fails at every step down to ngspice's least (6.25e-18 s), while no node has moved by
more than a few microvolts. The node named is not the cause: with iref held by an ideal source the
same deck stopped at the same time naming cal. The fastest nodes just before each collapse were the
core's booster, cascode and fold nodes (30 to 50 V/s over 10 ns, a fraction of a microvolt).

Each of these moved the stop to another edge or let a short record through, with no pattern that
held in a longer one: 1 or 10 pF on iref, 1 pF decoupling on each bias line, abstol 1e-11 or 1e-10,
chgtol 1e-12 (stopped at 21.9 us in the 23 ms deck), vntol 1e-5, gmin 1e-12, itl4 100, KLU, the
kit capacitor's 55 mOhm series resistor removed, ideal resistors for every pseudo-resistor, the
comparator removed, 200 fF on the booster outputs, a smooth clock with no breakpoints
(tanh of a sine). Six perturbed copies (pad capacitance 1.00 to 1.065 pF) of an 8 ms record
stopped once with the project's options, once with abstol 1e-11; backward Euler (maxord=1) ran
about three times slower. So the stops are a low rate per simulated edge that any change of the
circuit moves, and each deck is deterministic: a bench that runs through keeps running through
until its circuit changes. The bias lines keep their 1 pF decoupling as a design measure (the
mirrors' gate lines take each chopper edge's kickback), not as a cure.

## The stops fall on power-of-two clock edges, and the fix

Read together, the stop times of the runs above and of other decks this day are rising edges of
the 2^-11 s clock, counted from its first: 2.01416 ms (the 4th), 3.96729 ms (the 8th), 7.8735 ms
(the 16th) and 15.686 ms (the 32nd), in decks with two different cores, several pseudo-resistor
wirings and option sets; never at other edges. So the stop comes from the pulse source's own time
arithmetic when its period is exactly a power of two, not from the circuit. With the delay moved by
1 us the 8 ms scratch record ran through; with the delay at 61 us and the period still 2^-11 s the
zin deck stopped at the 16th edge; with all times decimal (delay 61 us, edges 7.5 ns, high time
244.133 us, period 488.281 us) and, apart, with the clock written out as explicit PWL corners, the
zin deck at typ ran through both of its records and gave the same figures (232.47 and 232.48 MOhm,
redesigned core, 2026-12-23).

Fix: every bench clock at decimal times, the chopper clock's period 488.281 us (2048.0004 Hz) and
the 32.768 kHz clock's 30.5176 us. The binary-fraction times of the section above are replaced.

With the clocks as explicit PWL corners (zanchop/clocks.py) the decks that had stopped at those
edges ran through (channel at slow_cold, gain at typ, cmrr's samples in the sign-off run), but the
zin deck at slow_cold still stopped, at the 13th rising edge (6.4087 ms), far from any power of
two: a second cause remains, not found. Its record is listed where it costs a figure.
The zin deck's maximum step is now 4 us, with which all three corners ran through (245, 304 and
412 MOhm at typ, slow_cold and fast_hot, `signoff sim signoff/zanchop.toml zin`, 2026-12-23); that
moves the time steps, as the changes listed above did, and proves nothing for the next change.

## Later: a NaN behind the stop (2026-12-24)

The gain run's stop at chop_en, after the servo joined the top cell, was traced to its cause. On a long
step across a gate's threshold, Newton's iterate reached NaN in the transistor model, and ngspice
started every shorter retry from that NaN, down to its least step. ngspice named iref only because it
is the first node of the matrix. The benches' stops at clock edges recorded above may have had the
same cause, but they were not rechecked. Note "Stops at digital edges: a NaN after long steps across a
threshold" has the cause and the gain bench's fix.
