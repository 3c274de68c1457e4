# Whole-channel operating point does not converge

`.op` on the whole channel fails: the choppers, the comparator's SR latch and the FSM's flip-flops
leave several stable states, and ngspice falls back to a transient operating point that leaves
latches metastable. A bench built on that point measures a state the silicon never reaches.

Fix: every transient bench starts from rest with `uic` and a 10 us supply ramp, as the chip
powers up, and measures only after the start-up and the calibration have finished. Benches that
need a small-signal operating point (stability, noise) build it on the amplifier with its
choppers held and check that it converged.
