# Comparator decisions lost to the integration method

With the project's simulator options the comparator bench showed decisions that ignored the input:
the latch outputs sat near 0.59 V for the whole strobe instead of splitting, and the SR latch then
toggled on every strobe. With the time step held at 100 ps the same circuit decides by the sign of
its input, with -0.5 mV of offset at typ (comparator bench). The latch regenerates in about a
nanosecond. Gear integration with steps much longer than that damps the regeneration numerically
and parks the latch at its balance point, which no real latch holds.

The comparator bench therefore limits its step to 100 ps. The whole-channel benches cannot afford
that over 29 ms, so their calibration decisions are not trustworthy in simulation. On two mismatch
samples at typ the FSM's code landed 2 and 3 codes from the trim search's code (calcheck bench),
with decisions that contradict the sign of the output at the strobe. Trapezoidal integration, a
slower tail turn-on and MIM loads on the latch outputs were tried; none gave reliable decisions at
the channel's time steps.

Status: open, listed. A fix needs the transient to take short steps around the five strobe edges
only, or a comparator whose decision does not rest on fast regeneration.
