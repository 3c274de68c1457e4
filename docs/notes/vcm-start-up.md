# vcm too slow to start at slow_cold

The mid-rail reference is a stack of five PMOS diodes, each in its own well, so that vcm = 0.4 vdd.
With 1 um by 2 um diodes each one sees only 0.22 V at 1.08 V, deep in weak inversion at 0 C, and
the stack charged the 2.4 pF on vcm so slowly that vcm was still 150 mV short after 600 us. The
start-up bench could not find a settled value at slow_cold (bias and startup benches, slow_cold).

Fix: 8 um by 0.5 um diodes and 1.2 pF on vcm. vcm now settles within 20 mV in 96 us at slow_cold,
12 us at typ and 10 us at fast_hot (bias bench), and the start-up row reads 112.6 us at slow_cold
(startup bench, slow_cold). The stack draws about 40 nA more at typ. At fast_hot it draws about
0.9 uA more, which the power row, stated at typ, does not see.
