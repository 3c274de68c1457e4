# Trim operating points without gmin stepping

The trim bench on the extracted core lost one of its 80 runs: at slow_cold, 0 C, sample 15 the
search's second operating point (code 24) ended with "Warning: singular matrix: check nodes inn and
einn#branch", which the bench counts as a failed run, so the offset row had no figure there
(`signoff sim signoff/zanchop.toml trim --corner slow_cold -j 1`, 2026-12-24, 1806 s; the other 79
runs gave at most 0.400 mV).

Cause: the warning came from ngspice's dynamic gmin stepping, not from the circuit. The trim deck's
operating points are open loop, and far from balance (outputs at 0.55 and 0.14 V at code 24 there)
Newton does not converge from zero: ngspice tries dynamic gmin stepping, then true gmin stepping,
and both fail; source stepping then converges. That is so on the schematic too: in the first 24
samples of the same bench on the schematic, before the change, source stepping started 171 times
in 215 analyses, and on the extracted core 280 times in 671. On the extracted core's sample 15 the
dynamic gmin stepping met a singular pivot at the input source's node on its way to failing;
source stepping then gave the operating point as in the other samples. The extracted netlist has no
node without a DC path (no net on capacitors alone, none with one device terminal). Scratch copies
of that run without the wiring capacitors, without the four dummies, or with the dummy's lumped
junction area taken off printed no singular matrix, but their gmin stepping failed all the same
and source stepping converged: the warning is one outcome of a gmin path that fails anyway.

Fix: the trim deck sets `gminsteps=0`, so that source stepping follows a failed Newton at once.
The bench's list of the ngspice lines that void a run is unchanged. Scratch runs of the bench's
search on five samples of the extracted core (slow_cold, 0 C samples 1, 2, 16 and 70 C samples 1, 7)
gave the same codes and offsets to six digits as with gmin stepping, and sample 15 ran through
(code 16, 0.0366 mV). The calibration check's trim
search uses the same deck: on the extracted core at the three corners its codes stayed the same and
its offsets moved by under 1 uV.

After the fix (`signoff sim signoff/zanchop.toml trim --corner slow_cold -j 1`, 2026-12-24), 80 of 80
runs: 0.400 mV worst on the extracted core (793 s), 0.486 mV worst on the schematic with
`--schematic` (794 s), against 1.5 mV.
