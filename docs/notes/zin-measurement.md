# Input impedance at the simulator's tolerances

The first zin bench took the 50 Hz current from the drop across the 10 kOhm electrodes. At about
1.5 GOhm that drop is some 27 nV and the current about 1 pA, the size of the transient's own
tolerances (abstol 1e-12, vntol 1 uV), so the figure of 1473 MOhm at typ carried no stated margin.
A cross-check with 100 MOhm electrodes read 512 MOhm at typ, but there each Cin charges through
1 ms against a chopper half period of 244 us, so the chopped input no longer behaves as it does
behind a real electrode and that figure is not the circuit's either.

Fix: the bench measures in two ways and the row takes the lower figure.

- charge: bench charge meters (a current-controlled current source into 1 pF) integrate each
  electrode's current with the simulator's own steps. The 50 Hz component of that charge, some
  fC, stands far above the tolerances; the impedance is the pins' voltage over j omega Q.
- division: 4 MOhm electrodes drop about 0.5% of the 4 mVpp tone (some 10 uV, ten times vntol)
  while each Cin still settles within 40 us of a 244 us half period.

The drop across 10 kOhm is still printed, for comparison only.

First figures, before the core and vg-path redesign (zin bench at typ, scratch runs of the deck
outside CI): division 1673 MOhm and charge 1373 MOhm with 4 MOhm electrodes; the run with
10 kOhm electrodes stopped at a chopper edge (see the note on the reference line stall).

With the step control at trtol=7 (zin bench at typ, slow_cold and fast_hot, `signoff sim
signoff/zanchop.toml zin`, same design): charge 1384, 1396 and 530 MOhm; division 1609, 1500 and
556 MOhm; the charge meters with 4 MOhm electrodes 1372, 1383 and 527 MOhm; the drop across
10 kOhm 1463, 1336 and 548 MOhm. The four agree within 15% at each corner, so the figure is the
circuit's and not the tolerances'; the 512 MOhm of the 100 MOhm cross-check was the unsettled Cin.
