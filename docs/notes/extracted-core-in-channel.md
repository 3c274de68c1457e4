# The extracted core in the channel configuration

The channel configuration simulated the core's schematic with estimated wire loads, because three
benches name the core's devices: the noise bench splits the per-device noise into the chopped and
the baseband domain by instance path (xcore.xpcasp, xcore.xncas..., and so on), reads the input
pair's gate current as `@n.xdut.xcore.xpin1.nsg13_lv_pmos[ige]`, and the calibration check compares
the mismatch draws of the offset-setting devices (xcore.xpin1, xcore.xnsp1, ...) between its two
simulations. signoff's netlist of the drawn core has none of those names.

## What the extraction looks like

`signoff extract signoff/core.toml core` after `make layout` (2026-12-24, about 1 s) writes a flat
netlist with the schematic's ports and net names and:

- 114 devices numbered x0 to x113 in Magic's order, against 104 leaf devices in the schematic;
- the pair drawn finger by finger: four 7.5u/3u devices a side for each 30u/3u, ng=4 instance;
- four shorted dummies of the pair's quad, drain, gate, source and bulk all on tail;
- the output-reset inverter (a kit cell in the schematic) opened into its two transistors;
- 379 wiring capacitors, and explicit junction areas on every device.

The kit's mismatch reaches every extracted device: the `*_mismatch` model sections draw delvto and
factuo with agauss in the branch for given junction areas too, so the pair draws four times a side,
each finger with the spread of its own area. The noise plot names an extracted device as the
schematic does, by its path: onoise_n.xdut.xcore.x6.nsg13_lv_pmos for a finger of the pair.

## Fix

zanchop.devices maps each device of the simulated core onto the schematic instances with the same
signature: model, gate, bulk, the set of drain and source, length and width a finger (ordered nets
and sizes for a capacitor). Identical devices on identical nets share a signature (the nine sinks
of a side), so a device maps onto that set. The map fails when a device matches nothing, unless it
is a shorted dummy, and when the fingers of a signature differ in number from the schematic's.

- Noise: a core device takes the domain of the schematic instances it stands for, which must agree;
  the dummies count in neither (all four together gave 1e-22 Vrms at the input over 0.5 to 300 Hz
  at typ). The other blocks are still schematics and keep their paths.
- Gate current: the deck writes every MOS's ige after the operating point (`show n : ige` with
  altshow, one device a block with its full name); the post sums it over the devices that stand for
  xpin1 and for xpin2.
- Calibration check: each drawn schematic device becomes every simulated device that shares its
  signature (47 devices on the extracted core, 41 on the schematic, for the 15 listed), and their
  draws must be equal in both simulations.

On the schematic the same code gives the old figures to the last digit printed (noise bench at typ,
`signoff sim signoff/zanchop.toml noise --corner typ --schematic`, 2026-12-24: 2.3595 uVrms, baseband
0.11523 uVrms, 10.93 pA, 10.157 mV, as the run of the code before the change).

## Estimated loads

None of the top cell's estimated loads lies on a net wholly inside the core: cip, cin, vgp, vgn,
outp and outn leave it for Cin, Cfb, Cpf, CL, the feedback choppers, the calibration switches and
the comparator, and fbp, fbn, pfp and pfn never enter it. They all stay. The extraction adds the
core's own part of those nets as well (vgp 23 fF and vgn 25 fF in all, outp 25 fF and outn 22 fF,
cip 9 fF and cin 8 fF), so the in-core share of the runs, if the estimates held one, is counted
twice, which errs towards more load.

## Figures, core extracted

`signoff sim signoff/zanchop.toml BENCH --corner CORNER` (`-j 1` for the benches with samples),
2026-12-24, the core extracted, every other block as its schematic; in brackets the clean-clone CI
of commit e85534d (schematic) or the zin run named in the README. The calibration check and trim
rows are from the runs with the trim deck as committed; the wall times are in the note "Transient
run time and robustness".

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| noise, uVrms | 2.353 (2.36) | 2.200 (2.20) | 2.676 (2.71) |
| noise_baseband, uVrms | 0.129 (0.12) | 0.148 (0.16) | 0.173 (0.17) |
| noise_total, uVrms | 2.356 (2.36) | 2.205 (2.21) | 2.681 (2.71) |
| vg_bias, mV | 9.62 (10.2) | 4.83 (5.1) | 18.93 (17.9) |
| pair gate current, pA | 10.25 | 4.90 | 17.39 |
| stability_dm, dB | 0 (0) | 0 (0) | 0 (0) |
| stability_cm, % | 9.61 (9.3) | 13.94 (16.3) | 7.73 (8.9) |
| fc, Hz | 407.6 (410) | 354.5 (355) | 435.2 (437) |
| gain, dB | 40.132 (40.13) | 40.116 (40.11) | 40.017 (40.02) |
| zin, MOhm | 271.8 (245) | 272.0 (304) | 427.3 (412) |
| cal_code, codes (2 samples) | 1, 1 | 1, 0 | 0, 1 |
| offset after trim, mV (40 samples at 0 and 70 C) | | 0.400 worst (0.49) | |
| band_running, dB | -2.183 (-2.18) | -2.540 (-2.53) | -1.948 (-1.94) |
| startup, us | 30.5 (30.1) | 180.0 (173.0) | 23.6 (23.0) |
| cal_time, ms | 1.673 (1.67) | 1.673 (1.67) | 1.673 (1.67) |
| function, dB | 40.105 (40.11) | 40.121 (40.12) | 39.980 (39.98) |
| power, uW | 4.25 (4.25) | | |

Every row here is met. The trim figure needs the trim deck without gmin stepping (note "Trim
operating points without gmin stepping"); with gmin stepping, one of the 80 runs had failed. The
start-up at slow_cold, 180.0 us against 200, keeps less margin than on the schematic.

The baseband part rises at typ mostly through the common-mode path, input-referred over 0.5 to
300 Hz: each sense pseudo-resistor gives 30 to 32 nVrms where the schematic's gave 18 to 19, the
cmfb amplifier's input device xpcm1 27 nVrms where it gave 18; the pmos cascodes, which dominate,
are unchanged (75 nVrms each).
