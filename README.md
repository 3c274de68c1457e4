# zanchop

zanchop is one ECG channel for IHP SG13G2: a capacitively coupled chopper amplifier built for 40 dB of
midband gain over 0.5 to 300 Hz, whose input impedance is raised by a positive-feedback loop, and
whose amplifier offset is trimmed once after reset by a 5-bit current DAC that a
successive-approximation FSM sets. It runs from one 1.08 to 1.32 V rail with sg13_lv MOS over 0 to
70 C, from a 100 nA bias current, a 32.768 kHz clock and a 2.048 kHz chopper clock.

```
              all choppers at 2.048 kHz, phase 1 shown
 inp ─ CHin ─ cip ─┬─ Cin 9.8p ─ vgp ─┐  folded-cascode OTA,     ┌─ outp ─┬─ CHfb straight ─ Cfb ─┬─ vgp
 inn ─ CHin ─ cin ─┤              vgn ─┤  PMOS pair, CHout and    ├─ outn ─┤     Rfb across Cfb ─┘
                   │                   │  trim DAC at the fold    │        └─ CHpf crossed ─ Cpf ─ cip, cin
                   └──── Cpf ◄─────────┘  nodes, CMFB             └─ CL 43p across the outputs
  Rc: vgp, vgn to vcm; Rfb and Rc are one pseudo-resistor element whose gate line prg the bias
  cell holds from a replica
  calsw: cip, cin, vgp, vgn to vcm and outp to outn during calibration
  comparator on outp, outn → cal_fsm (SystemVerilog) → trim code t4..t0, cal, orst, strobe, chop_en
  clkgen: chopper phases from clkch, forced to phase 1 while cal is high
```

The gain is Cin/Cfb, 103 units of the feedback capacitor. The boost capacitor Cpf, equal to Cfb,
returns through its own chopper the charge that the chopped Cin draws from the electrodes at every
edge. The core's input pair (30u/3u a side) is sized for flicker at the chopper frequency; the
devices after the output chopper that would keep their flicker at baseband (output sources,
boosters) sit behind choppers of their own, and the output common mode is set at vdd/2 by the
core's own reference. The vg common-mode path Rc and the feedback resistor Rfb are one MOS
pseudo-resistor element with its gate held from a replica, so that their resistance spreads by
about 1.5 over the corners instead of three orders of magnitude.

A DC servo cell (`cells/servo.sp`) is built and measured alone; it is not wired into the channel
yet, so an electrode's DC offset still passes the running choppers at full gain
(`signoff/pending`).

The core (the OTA with CHin and CHout) is drawn by `layout/core.py` on the kit's PCells: the input
pair cross-coupled in a common-centroid quad of 7.5u/3u units with dummies, the fold sinks over
three interdigitated rows, output sources interdigitated, the choppers mirrored about the pair's
axis. `make layout` writes it to build/, and the sign-off judges its DRC, LVS and the 40 Hz gain
with the core extracted. The channel configuration simulates the core drawn and extracted too, in
every bench; the benches that name the core's devices find them in the extracted netlist by their
schematic instance (note "The extracted core in the channel configuration").

![core layout](docs/core-layout.png)

## Results

The sign-off is `signoff run signoff/zanchop.toml` (the channel: the core extracted from its
layout, every other block as its schematic, with estimated wire and plate loads between the blocks)
and `signoff run signoff/core.toml` (the drawn core, extracted, with the other blocks as
schematics), both run by `make test`. The table's channel rows marked schematic come from runs
before the channel configuration took the extracted core; that configuration's single-bench runs
with the extracted core on 2026-12-24 (noise, stability, gain, calibration check, zin, channel,
band and start-up at the three corners, trim at slow_cold, power at typ) met every row they judge,
and are listed in the note "The extracted core in the channel configuration"; the CMRR bench and
the planted fault were not run on it. The figures below are from three runs on 2026-12-23: the
clean-clone `.ci/run` of commit e85534d ("CI"), the zin bench with its 4 us step
(`signoff sim signoff/zanchop.toml zin`, "zin run"), which came after CI's zin stopped at
slow_cold, and `signoff run signoff/core.toml` on the commit after it ("core run", SIGNOFF PASS).
Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

| row | limit | typ | slow_cold | fast_hot | run, netlist |
|---|---|---|---|---|---|
| gain | 39.5 to 40.5 dB | 40.13 | 40.11 | 40.02 | CI, schematic |
| gain, extracted core | 39.5 to 40.5 dB | 40.13 | 40.12 | 40.02 | core run, extracted core |
| DRC, LVS of the core | 0 errors, match | met | | | core run; the planted layout fault fails LVS |
| noise (held, around 2.048 kHz) | at most 3 uVrms | 2.36 | 2.20 | 2.71 | CI, schematic |
| noise_baseband (0.5 to 300 Hz) | at most 1.2 uVrms | 0.12 | 0.16 | 0.17 | CI, schematic |
| noise_total | at most 3 uVrms | 2.36 | 2.21 | 2.71 | CI, schematic |
| zin (lower of two methods) | at least 100 MOhm | 245 | 304 | 412 | zin run, schematic |
| offset after trim, 40 samples at 0 and 70 C | at most 1.5 mV | | 0.49 worst | | CI, schematic |
| cal_time | at most 3 ms | 1.67 | 1.67 | 1.67 | CI, schematic |
| function (channel with the FSM) | 39.5 to 40.5 dB | 40.11 | 40.12 | 39.98 | CI, schematic |
| power | at most 6.5 uW | 4.25 | | | CI, schematic |
| startup | at most 200 us | 30.1 | 173.0 | 23.0 | CI, schematic |
| stability_dm, stability_cm | 1 dB, 20% | 0, 9.3 | 0, 16.3 | 0, 8.9 | CI, schematic |
| fc (held) | at least 300 Hz | 410 | 355 | 437 | CI, schematic |
| band_running (300 Hz less 40 Hz) | at least -3 dB | -2.18 | -2.53 | -1.94 | CI, schematic |
| vg_bias | at most 30 mV | 10.2 | 5.1 | 17.9 | CI, schematic |
| rfb | at least 1000 GOhm | 1664 | 1257 | 1466 | CI, schematic |
| cmrr (stretch), 10 samples | at least 80 dB | 101.0 worst | | | CI, schematic |
| servo_fhp (servo alone) | at most 0.5 Hz | 0.127 | no operating point | 0.079 | CI, listed |

CI ended in SIGNOFF FAIL on zin at slow_cold ('Timestep too small' at a clock edge) and on the
CHpf fault, which needs zin to pass without it; the zin run with the 4 us step then ran at every
corner. A second clean-clone run (commit 0bacede) ended with the channel's rows OPEN and every
failure listed, but with the CHpf fault applied its zin run at slow_cold stopped, so that fault is
not judged (listed). The zin bench measures the input impedance twice: charge meters integrate each
electrode's current behind the 10 kOhm electrodes, and 4 MOhm electrodes divide the tone; the row
takes the lower (docs/notes/zin-measurement.md). Stops of ngspice at the clock's edges came from
its periodic PULSE source; the bench clocks are explicit PWL corners now
(docs/notes/reference-line-stall.md).

The crossing runs (`make crossings`, 2026-12-24) run each block's shortest bench (bias, pseudores,
comparator, calreset, trim, stability, startup) at ff at 1.08 V and 70 C, ss at 1.32 V and 70 C, and
typical MOS with the passives at wcs and at bcs: every bench ran through and every row they judge
was met (the worst: rfb 1277 GOhm and fc 362 Hz at ss_1v32_hot, stability_cm 10.9% at
tt_passives_bcs, startup 31.2 us at tt_passives_wcs). docs/crossings.md, generated by the run, holds
every figure. The bias and trim benches print figures that no row judges there; the trim bench runs
without mismatch, so its offset is the symmetric circuit's. The servo bench is not among them.

## Using it

You need the `signoff` command, which judges the design (`signoff help`). Only its last line
SIGNOFF PASS signs the design off; SIGNOFF OPEN means that everything that failed is on the
pending list. You also need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP SG13G2
PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, GNU make and
Python 3.11. The Makefile installs the Python packages in `requirements.txt`, and `.ci/run` installs
make from Debian and checks that the rest (KLayout, Magic and Netgen too) is on the machine.

| command | what it does |
|---|---|
| `make` | compiles the FSM and runs the whole channel at typ: calibration from reset, then the 40 Hz gain |
| `make layout` | draws the core into build/layout/core.gds (`make layout-png` renews the picture in docs/) |
| `make test` | draws the core, runs the unit tests, the design checks that no row judges (`make checks`), then `signoff run` on `signoff/zanchop.toml` and `signoff/core.toml` over every corner |
| `make long` | outside CI: the gain bench's circuit for 250 ms at typ, recorded in docs/long-run.md |
| `make crossings` | outside CI: each block's shortest bench at the crossings of the ranges, recorded in docs/crossings.md |
| `.ci/run` | installs what the build uses and runs `make test` |

A single bench at one corner runs as `signoff sim signoff/zanchop.toml BENCH --corner typ`.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | electrodes |
| outp, outn | output | differential output, outn - outp = 100 (inp - inn) |
| vcm | output | mid-rail reference for the body electrode |
| iref | input | 100 nA bias current into the chip |
| clkch | input | 2.048 kHz chopper clock |
| cal, orst, chop_en, strobe, t4..t0 | input | from the calibration FSM |
| srst | input | the servo's reset, driven with cal; the servo is not wired in yet, so it reaches no block |
| cmp | output | comparator decision to the FSM |
| vdd, vss | supply | 1.08 to 1.32 V |

The FSM (`rtl/cal_fsm.sv`) takes rst_n, clk32k and cmp and drives the mode lines and the code. It
flags a code that ends at 0 or 31 on `range` and raises `done` when the channel runs.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `zanchop.sp` is the top, `calfsm.sp` wraps the FSM for d_cosim |
| `rtl/` | the calibration FSM, its clock gate and its reset test |
| `benches/` | ngspice decks, one a bench |
| `zanchop/` | measurements (raw-file reader, sine fit, successive approximation, worst picker), the map from the extracted core's devices to its schematic's (`devices.py`) and the command benches (trim search, calibration-code check, FSM reset test, FSM flow); `clocks.py` writes the benches' clock sources |
| `flow/` | the FSM's stock OpenROAD flow configuration, constraints and timing script |
| `tests/` | unit tests of the measurements; `tests/faults/` holds the planted faults' patches |
| `layout/` | the core's layout script and the script for its picture |
| `signoff/` | the sign-off configurations (`zanchop.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `benches/outside.toml` | the configuration of the runs kept outside CI (crossing corners) |
| `doc/design_review.rst` | the design review table |
| `docs/notes/` | design failures met, with cause and fix |
