# No held operating point at slow_cold

The stability and noise benches need an operating point with the choppers held. At typ and
fast_hot a plain .op converges with nodesets on the latches and the main nodes. At slow_cold no
attempt converged: minimal and full nodesets, nodesets taken from held transients of 400 us and
3 s, gmin and source stepping. Newton goes to NaN from the kit's PSP devices.

A 3 s held transient at slow_cold (run outside CI) shows vgp - vcm at 42 mV after 1 s and 105 mV
after 3 s, still rising about 30 mV/s. The vg common-mode path (diode-connected PMOS pairs to vcm)
cannot carry the input pair's gate current near vcm at 0 C, so with the choppers held vg has no
defined level there. The running channel at slow_cold still calibrates and gives 40.14 dB at 40 Hz (channel bench,
slow_cold), where the calibration switches reset vg to vcm before the run.

Status: open, listed. The stability, noise, fc and vg_bias rows are not measured at slow_cold.
