# Reference current into an unpowered chip

The benches fed iref from an ideal 100 nA source from the start of the 10 us supply ramp. While the
supply was low the reference diode could not take the current, iref was driven above the rails,
and at fast_hot the gain bench stopped at 4.8 us with "Timestep too small ... trouble with node
iref". Ramping the ideal source with the supply cured the ramp, but the same node went on stalling
the transient at chopper edges at other corners and option sets (eoffset bench at typ with
+-2 mV, gain and zin benches at slow_cold).

Fix: the benches feed iref as a real reference does, through an output resistance: 10 V behind
97.7 MOhm, brought up with the supply, which gives 100 nA into the reference diode at typ and
varies by about 0.5% over the corners with the diode's voltage. The eoffset decks that had
stalled then ran through (runs outside CI).
