# Reference current into an unpowered chip

The benches fed iref from an ideal 100 nA source from the start of the 10 us supply ramp. While the
supply was low the reference diode could not take the current, iref was driven above the rails,
and at fast_hot the gain bench stopped at 4.8 us with "Timestep too small ... trouble with node
iref". A real reference comes up with the supply.

Fix: every bench that ramps the supply ramps iref with it, 0 to 100 nA over the same 10 us.
