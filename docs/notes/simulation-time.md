# Transient runs too slow at the kit's suggested tolerances

With `reltol=1e-4` and `abstol=1e-15`, the 28 ms gain transient ran several minutes at typ, over
the 2 minutes a long run may take in CI. The time goes to the PSP device evaluations,
about 4.6 Newton iterations a time point, not to the XSPICE FSM.

Fix: the project's simulator options are `method=gear reltol=1e-3 abstol=1e-12 gmin=1e-15
trtol=20`. On an 8 ms stretch of the gain bench they matched `reltol=1e-4 abstol=1e-15` within
0.1% of the output amplitude and ran 3.7 times faster. The gain bench now takes 1 min 53 s at typ.

The input impedance is the one figure that sits close to the tolerances, because the electrode
current it measures is a few picoamperes. The zin bench at typ gave 1623 MOhm with the project's
options and 1454 MOhm with `reltol=1e-4 abstol=1e-15 vntol=1e-8` (a run outside CI), so the
figure carries about 12% of numerical uncertainty, far from the specification's 100 MOhm limit.
