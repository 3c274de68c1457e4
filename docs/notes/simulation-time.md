# Transient run time and robustness

With `reltol=1e-4` and `abstol=1e-15`, the 28 ms gain transient ran several minutes at typ, over
the 2 minutes a long run may take in CI. The time goes to the PSP device evaluations, about 4.6
Newton iterations a time point, not to the XSPICE FSM. A first relaxed set, `reltol=1e-3
abstol=1e-12 trtol=20`, matched the tight one within 0.1% of the output amplitude on an 8 ms
stretch of the gain bench and ran 3.7 times faster.

XSPICE devices make ngspice drop trtol to 1 in any deck that holds them, which made the whole
channel take 621 s at typ. The control variable `xtrtol` keeps the project's trtol there.

The relaxed set then stopped benches at random with "Timestep too small": during the supply ramp,
where the time step grew past a microsecond while the bias turned on, and at chopper edges. A
corner every 0.5 us in the supply and reference ramps cured the ramp. At the edges, `trtol=10` and
`chgtol=1e-16` passed every bench at typ but a whole sign-off run still lost the gain, zin and
channel benches at slow_cold and the reset-phase bench at typ. `reltol=1e-4`, as the kit's notes
advise, with `trtol=10` passed each of those decks (runs outside CI), at about 1.4 to 2 times the
time. The options are now `method=gear reltol=1e-4 abstol=1e-12 gmin=1e-15 trtol=10`, with
`xtrtol=10`. The CMRR bench, a stretch row with 30 long runs, keeps `trtol=20` and `xtrtol=20`.

The input impedance is the one figure that sits close to the tolerances, because the electrode
current it measures is a few picoamperes. The zin bench at typ gave 1623 MOhm with the first
relaxed set and 1454 MOhm with `reltol=1e-4 abstol=1e-15 vntol=1e-8` (a run outside CI), so the
figure carries about 12% of numerical uncertainty, far from the specification's 100 MOhm limit.

## The whole-channel bench

The channel bench took 12 min at typ where the gain bench takes about 2 min for a similar span.
Its raw file held 80,600 time points against some 20,000 for the gain bench: after the
calibration, about 2,800 points a millisecond went to the 32.768 kHz clock's 10 ns edges at the
FSM's input buffer and bridge (65 edges a millisecond), while the FSM had already gated its clock
inside. The bench's host now runs the 32.768 kHz clock for 98 cycles (3 ms, against the
calibration's 56) and then holds it low, as a host may once calibration is done. The channel
bench at typ then took 4 min 7 s and gave the same figures to the last digit printed (40.1714 dB,
code 16, 1.67413 ms; `signoff sim signoff/zanchop.toml channel --corner typ`, before and after).
The CMRR bench, which calibrates each sample with the FSM, takes the same clock.

## Bench times on the redesigned core (2026-12-23)

Wall times of `signoff sim signoff/zanchop.toml BENCH --corner CORNER`, one run a core, on this
machine with other runs beside them:

| bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| gain (30.5 ms record) | 3 min 48 s, 4 min 7 s with PWL clocks | 4 min 9 s | 3 min 38 s |
| band | 3 min 31 s | 3 min 35 s | 3 min 24 s |
| zin (two records) | about 6 min | about 6 min | about 6 min |
| channel | | 5 min 33 s | |
| noise (three sweeps) | about 3.7 min | about 3.7 min | about 3.7 min |
| stability | about 3 min | about 3 min | about 3 min |
| startup | | 20 s | |
| servo | 7 s | 7 s | 7 s |
| power | 26 s | | |

The sign-off run of the channel configuration took 1821 s (spec 1454 s, the fault's reruns 367 s)
and the core's 236 s, on the design before its last changes. With the CMRR bench's ten samples of
the whole channel, the trim bench's 80 searches and the channel and zin benches at three corners,
that is about 34 minutes on 8 cores, over the 30 CI aims at (listed as run_time).

## Bench times with the core extracted (2026-12-24)

The channel configuration simulates the core drawn and extracted (114 devices and 379 wiring
capacitors against the schematic's 104 devices). Wall times of `signoff sim signoff/zanchop.toml
BENCH --corner CORNER`, one ngspice run at a time each (`-j 1` where a bench has samples, unless
named), up to three such runs of these beside each other and other work on the machine (load
average 5 to 9), so a few tens of seconds either way are noise. Schematic times are from runs the
same day (`--schematic`, or the code before the change) or, where none was made, from the table
above.

| bench | corner | schematic | extracted |
|---|---|---|---|
| noise | typ | 244 s before the change, 213 s after | 211 s |
| noise | slow_cold, fast_hot | about 3.7 min (table above) | 226 s, 207 s |
| stability | typ | 209 s before the change | 176 s |
| stability | slow_cold, fast_hot | about 3 min (table above) | 196 s, 188 s |
| gain | typ, slow_cold, fast_hot | 247 s, 249 s, 218 s (table above) | 230 s, 209 s, 209 s |
| zin | typ, slow_cold, fast_hot | about 6 min each (table above) | 374 s, 347 s, 355 s |
| channel | typ, slow_cold, fast_hot | 4 min 7 s at typ on an earlier core (whole-channel section above), 5 min 33 s at slow_cold (table above) | 339 s, 336 s, 360 s |
| startup | typ, slow_cold, fast_hot | 20 s at slow_cold (table above) | 25 s, 19 s, 22 s |
| power | typ | 26 s (table above) | 24 s |
| calcheck, 2 samples side by side (default -j) | typ | 162 s before the change | 130 s |
| calcheck, 2 samples | typ, slow_cold, fast_hot | 222 s; 227 s and 240 s with the trim deck still gmin stepping | 220 s, 203 s, 259 s; 250 s and 253 s at slow_cold and fast_hot with gmin stepping |
| band | typ, slow_cold, fast_hot | 3 min 31 s, 3 min 35 s, 3 min 24 s (table above) | 213 s, 210 s, 207 s |
| trim, 80 runs | slow_cold | about 2380 s before the change (24 runs in 713 s), 794 s after | 1806 s before the change (one run failed), 793 s after |

The extracted core costs no time that these runs can tell from the noise; the channel bench's 339 s
at typ against 4 min 7 s compares with a run on an earlier core, and at slow_cold, where the table
above has a run on this core's schematic, the two match. The trim bench takes a
third to a half of its former time since its deck leaves out gmin stepping (note "Trim operating
points without gmin stepping"); what that takes off a whole sign-off run, where the 80 runs share 8
cores with the other benches, was not measured.

## With the servo in the channel (2026-12-24)

The clean-clone CI run of commit a24e06d, with the crossing runs on two cores beside it: the
channel configuration's spec took 2357 s and its fault's reruns 497 s. The eoffset bench adds six
30.5 ms transients of the whole channel (two offsets at three corners), about 5 to 7 minutes each
with other runs beside them; the servo bench takes seconds a corner. The crossing runs took about
35 minutes on two cores (docs/crossings.md gives each bench's time), and the 250 ms long run 2769 s
on one core with other runs beside it (docs/long-run.md).

## With the model bench and four faults (2026-12-24)

The clean-clone CI run of commit cbb3cc8 took 55 minutes on 8 cores: the channel configuration's
spec 2023 s, its four faults' reruns 891 s (CHpf straight reruns zin, Cfb at twice its unit reruns
gain and the model bench, the SAR fault the cocotb bench, each at three corners where it has
them), the core's sign-off about 6 minutes with its three gain runs. Summed over each bench's run
folders (first command file to last written file) the channel's spec holds about 260 core-minutes:
cmrr 65, eoffset 33, channel 26, zin 25, model 23, gain 16, noise 16, band 14, trim 13,
stability 12, comparator 7, calcheck 4, the rest under 2 each. The model bench runs five ngspice
processes at once a corner (the transistors' 40 Hz transient, the held closed loop, the servo, the
comparator, the capacitors) beside its open-loop session, so its folders' wall time undercounts it:
`signoff sim signoff/zanchop.toml model --corner typ,slow_cold,fast_hot` took 7 min 21 s of wall
time and 38.6 minutes of user CPU (2026-12-24). The cocotb bench takes about 10 s.

## Held operating points, the model's band and the order of the rows (2026-12-24)

Two clean-clone CI runs on this machine (8 cores, empty HOME), both green:

- commit d2cdc8a, with the held benches' fast operating points (note "Held operating point
  speed"): 74 min (4439 s); the channel's spec 3342 s, its four faults' reruns 1038 s, the core's
  sign-off 784 s beside them;
- commit 52b3d89, which also puts the model's band on a bench of its own and the project's rows in
  order of their benches' length: 57 min 15 s (3435 s); the channel's spec 3147 s, its faults'
  reruns 234 s, the core's sign-off 742 s beside them.

Core-minutes of each bench at each corner, each run folder's span from its first file to its last,
summed over a bench's samples and, for the model benches, over their ngspice runs' folders (the
model bench runs six at once a corner; its own folder's span, which waits for them, is not
counted). The machine ran at a load of 8 to 13 through both spec runs, so these are wall spans
under sharing, not CPU time. Run of 52b3d89, with d2cdc8a's in brackets where it differs by more
than a minute:

| bench | typ | slow_cold | fast_hot | runs |
|---|---|---|---|---|
| cmrr | 89.1 (108.9) | | | 10 samples at typ, 8.0 to 11.0 each |
| model | 29.9 (31.2) | 28.7 (31.8) | 23.2 (26.9) | six processes a corner: at typ the 40 Hz transient 12.6, the 50 Hz record 10.5, step 3.3, comparator 2.9, trim 0.9, held 0.7 |
| eoffset | 17.6 | 17.7 | 16.2 | two offsets a corner |
| zin | 18.8 | 18.0 | 17.2 | |
| channel | 14.3 (16.0) | 13.6 | 14.0 | |
| gain | 11.9 | 12.0 | 12.2 | |
| modelband | 7.7 | 9.2 | 7.1 | new: held, step, servo, comparator, trim; no transistor transient |
| trim | | 26.1 | | 80 operating-point searches |
| band | 8.1 | 6.9 | 8.3 | |
| calcheck | 9.6 (6.9) | | | 2 samples |
| fsm_flow | 4.8 | | | |
| comparator | 3.6 | 3.6 | 3.2 | |
| zstep | 1.7 | 1.5 | 1.5 | |
| stability | 0.8 | 1.2 | 0.7 | |
| noise | 0.8 | 1.5 | 0.7 | |
| power, startup, calreset, servo, pseudores, fsm_bench, fsm_reset | under 1.5 each | | | |

The held benches now take about a minute a corner (3 to 5 minutes each before). The benches ran
2 to 3 times longer here than in the run of cbb3cc8 above, on another machine (gain 12 against
about 4 minutes a corner), so this machine's 57 minutes compare with a shorter time there.

signoff starts the benches in the order of the rows that name them, the specification's rows
first (seen in these runs' folders). In the run of d2cdc8a, eoffset, band, calcheck and comparator
started 40 to 50 minutes in, behind short benches, and the spec ended with them at 55.7 minutes;
the project's rows now begin with its longest benches. The fault on Cfb's model band reran the
whole model bench at three corners, its 30.5 ms and 23 ms transistor records with it: most of the
faults' 1038 s. Its row now sits on bench modelband (`python3 -m zanchop.model --band`: the block
runs and the model's tone, the same 40.321 dB at typ as the model bench, and 34.16 dB with the
fault planted; `signoff sim`, 93 s and 97 s at typ on an idle machine), which costs the spec
about 24 core-minutes and took the faults' reruns from 1038 s to 234 s.

A third clean-clone run on this machine, of commit 5e0afeb (2026-12-24; it only tidies the model
bench's code after 52b3d89, and every figure came out the same to the printed digit), took 39 min
41 s (2381 s): the channel's spec 2197 s, its four faults' reruns 146 s, the core's spec 472 s.
Its per-bench spans were not tabulated. Why it ran 17 minutes shorter than the run of 52b3d89 was
not examined (both with an empty HOME, on 8 cores), so a run's time here varies with the machine's state, and 57 minutes is the figure to
plan with.

What stands between these 57 minutes and the 30 CI aims at is the rows' own runs: the CMRR's ten
whole-channel samples, the eoffset bench's six 30.5 ms runs, the model bench's two transistor
records (the model_gain and model_zin rows compare with them, and benches share no results), zin's
two records, the channel, gain and trim benches; under 30 minutes would need sample counts or
records cut, which are not eased (run_time).
