# Transient stalls on the reference line

The eoffset bench stopped with "Timestep too small ... trouble with node iref" at a chopper edge,
and the same deck at a tighter reltol stopped during the supply ramp. The reference line carried
only the mirror gates and the bench's ideal 100 nA source, so each switching edge, coupled through
the mirrors' overlap capacitance, moved it sharply and Newton's iterations failed there.

Fix: a 1 pF MIM capacitor on the reference line in `bias`. The same deck then runs through, and
it filters the reference as well. With the project's trtol=20 relaxed to 7, the deck also ran
through without the capacitor, so the option set alone was not the cause.
