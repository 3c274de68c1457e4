# Comparator decisions lost to the integration method

With the project's simulator options the comparator bench showed decisions that ignored the input:
the latch outputs sat near 0.59 V for the whole strobe instead of splitting, and the SR latch then
toggled on every strobe. With the time step held at 100 ps the same circuit decides by the sign of
its input, with -0.5 mV of offset at typ (comparator bench). The latch regenerates in about a
nanosecond. Gear integration with steps much longer than that damps the regeneration numerically
and parks the latch at its balance point, which no real latch holds.

The comparator bench therefore limits its step to 100 ps. The whole-channel benches cannot afford
that over 29 ms. With `reltol=1e-3` their calibration decisions were not trustworthy: on two
mismatch samples at typ the FSM's code landed 2 and 3 codes from the trim search's code (calcheck
bench), with decisions that contradict the sign of the output at the strobe, and the nominal
channel at fast_hot ended at code 7 where the trim search gives 15.

Attempts, each on the comparator bench at the channel's time steps (runs outside CI):

1. Trapezoidal integration: mostly right, but wrong decisions between -43 and +47 mV, since the
   trapezoidal rule turns an unstable mode into a growing oscillation of either sign.
2. A slower tail turn-on (weak long pull-down on the tail gate, or on the strobe complement): no
   better, the decisions changed during the strobe.
3. MIM loads of 15 to 230 fF on the latch outputs, to slow the regeneration: right at some sizes
   and corners and wrong at others, with no trend.
4. Step guides in the bench: chains of XSPICE buffers and bridges forcing breakpoints every 100 ps
   for 6 ns or 40 ns after each strobe edge, and a lossy 5 GHz tank rung by each edge: still wrong.

Only a time step held at 100 ps over the whole record gave reliable decisions on the comparator
bench.

Fix: `reltol=1e-4`, adopted for the robustness of the long transients, also keeps the channel's
steps short enough at the strobes. In the sign-off run the FSM's code equals the trim search's code
on every calcheck sample at every corner, and the function row holds at every corner.
