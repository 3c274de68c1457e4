# Common-mode loop rings after a kick

The stability bench kicks the outputs' common mode through two equal 50 fF capacitors. With the
CMFB mirror built from 2 um by 8 um devices, the common mode overshot by 27.7% at typ and 31.3% at
fast_hot against the specification's 20%, ringing near 1.1 MHz. The mirror's diode node `cmc`
carried the gate area of the diode and two sinks of four units each, and its pole sat too close to
the loop's crossover.

Fix: the mirror devices are 1 um by 4 um, the same W/L with a quarter of the gate area. The
overshoot is now 3.2% at typ and 7.2% at fast_hot (stability bench). Doubling or quadrupling the
compensation capacitors instead reached only 25% and 20% (runs outside CI).
