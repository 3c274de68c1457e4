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
  servo: outp, outn → chopped integrator (pseudo-resistor strings, Cint 15p) → vsp, vsn → CHhp
  straight → Chp (10 units) → vgp, vgn; reset by srst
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

A DC servo (`cells/servo.sp`) integrates the outputs at baseband and returns its output through
its own chopper CHhp and Chp onto vg, so that an electrode's DC offset is held off the output while
the choppers run; it sets the running channel's high-pass corner (0.07 to 0.23 Hz). Its integrator
is a current-mirror OTA whose pair sits between two choppers on CHout's phases, with biased
pseudo-resistor strings and 15 pF of Cint a side. Its noise at the channel input (0.8 to 1.3
uVrms) misses its 0.5 uVrms budget, and with 30 mV between the electrodes the 40 Hz gain moves by
up to 3.4 dB; both are listed in `signoff/pending`, with the attempts made (note "DC servo: gate current at the integrator's input, and its outputs at
CHhp's edges").

The core (the OTA with CHin and CHout) is drawn by `layout/core.py` on the kit's PCells: the input
pair cross-coupled in a common-centroid quad of 7.5u/3u units with dummies, the fold sinks over
three interdigitated rows, output sources interdigitated, the choppers mirrored about the pair's
axis. `make layout` writes it to build/, and the sign-off judges its DRC, LVS and the 40 Hz gain
with the core extracted. The channel configuration simulates the core drawn and extracted too, in
every bench; the benches that name the core's devices find them in the extracted netlist by their
schematic instance (note "The extracted core in the channel configuration").

![core layout](docs/core-layout.png)

A real-number model of the channel (`model/zanchop.sv`, SystemVerilog, one fixed time step) reads
like its equations: the closed-loop band, the servo's high-pass corner, the boosted input
impedance drawn through the electrodes (its Z0, K0 and the loop's corner FD from the charge per
chopper half period after a 2 mV step, note "The model's input impedance was half the
transistors'"), the amplifier's offset and the trim step, the calibration's
integration and comparator, the output swing as a soft limit, the chopper ripple at mid code (which
understates the ripple after calibration: datasheet, section "Output ripple") and a seeded input
noise. The model bench (`python3 -m zanchop.model`) takes every parameter from block simulations at
the corner it runs at (held .ac and .noise of the closed loop, the servo's .ac, the trim deck's
operating points, sweeps and .ac, the comparator on a fine ramp, the step at the pins), runs the
model, and runs its own 40 Hz transient and 50 Hz input record of the transistors to compare
with; `python3 -m zanchop.model --band` (bench modelband) runs the block simulations and the
model's 40 Hz tone alone, for the model_band row. The FSM's cocotb
bench (`rtl/test/fsm_model_test.py`) runs the FSM against the model's calibration part in Icarus.
The datasheet is docs/datasheet.md.

## Results

The sign-off is `signoff run signoff/zanchop.toml` (the channel: the core extracted from its layout,
capacitance only, every other block as its schematic, with estimated wire and plate loads between
the blocks) and `signoff run signoff/core.toml` (the drawn core alone, extracted, with the other
blocks as schematics), both run by `make test`. The figures below are from the clean-clone `.ci/run`
of commit 52b3d89 on 2026-12-24 ("CI", 57 minutes on 8 cores with an empty HOME; a second run, of
5e0afeb, gave the same figures in 40 minutes; the channel's rows with the core extracted, although
signoff's table labels them schematic, since the other blocks are). The channel's sign-off ended
SIGNOFF OPEN (32 of 35 rows met, the three misses listed; all four of its faults caught), the core's
SIGNOFF PASS. Rows not met are listed in `signoff/pending`, which CI prints. The datasheet
(docs/datasheet.md) gives the figures as a user reads them, with the curves.

| row | limit | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| gain | 39.5 to 40.5 dB | 40.11 | 40.09 | 39.99 | CI, channel |
| gain, drawn core alone | 39.5 to 40.5 dB | 40.11 | 40.09 | 39.99 | CI, core |
| model_gain (model less transistors, 40 Hz) | at most 0.3 dB | 0.21 | 0.11 | 0.07 | CI, model bench |
| model_band (the model's 40 Hz gain) | 39.5 to 40.5 dB | 40.32 | 39.98 | 39.92 | CI, modelband bench |
| model_zin (the model's \|Zin\| at 50 Hz less the transistors') | at most 20% | 14.4 (264 against 308 MOhm) | 21.0 (271 against 344) | 12.5 (399 against 456) | CI, model bench; listed |
| thd (stretch, model, 5 mVpp) | at most 1% | 0.10 | 0.31 | 0.11 | CI, model bench |
| servo acquisition, 30 mV (model) | none | 5.1 s | 4.7 s | 11.3 s | CI, model bench |
| DRC, LVS of the core | 0 errors, match | met | | | CI, core; the planted layout fault fails LVS |
| noise (held, around 2.048 kHz) | at most 3 uVrms | 2.51 | 2.36 | 2.84 | CI, channel |
| noise_baseband (0.5 to 300 Hz) | at most 1.2 uVrms | 0.12 | 0.21 | 0.18 | CI, channel |
| noise_total | at most 3 uVrms | 2.51 | 2.37 | 2.85 | CI, channel |
| zin (50 Hz, 4 mVpp differential, lower of two methods) | at least 100 MOhm | 289 | 318 | 430 | CI, channel |
| zin_step (from the charge per edge after a 2 mV step) | at least 100 MOhm | 264 | 271 | 399 | CI, channel |
| offset after trim, 40 samples at 0 and 70 C | at most 1.5 mV | | 0.40 worst | | CI, channel |
| cal_time | at most 3 ms | 1.67 | 1.67 | 1.67 | CI, channel |
| function (channel with the FSM) | 39.5 to 40.5 dB | 40.09 | 40.10 | 39.95 | CI, channel |
| cal_code, 2 samples | at most 1 | 0, 0 | | | CI, channel |
| power | at most 6.5 uW | 4.79 | | | CI, channel |
| startup | at most 200 us | 29.3 | 123.4 | 24.1 | CI, channel |
| stability_dm, stability_cm | 1 dB, 20% | 0, 9.7 | 0, 13.2 | 0, 8.6 | CI, channel |
| fc (held) | at least 300 Hz | 375 | 326 | 401 | CI, channel |
| band_running (300 Hz less 40 Hz) | at least -3 dB | -2.49 | -2.88 | -2.22 | CI, channel |
| vg_bias | at most 30 mV | 9.6 | 4.8 | 18.9 | CI, channel |
| rfb | at least 1000 GOhm | 1664 | 1257 | 1466 | CI, channel |
| servo_fhp | at most 0.5 Hz | 0.183 | 0.232 | 0.075 | CI, servo bench |
| servo_sign, servo_margin | -100 to -80 deg, at least 60 deg | -96.7, 83.3 | -94.0, 86.0 | -91.9, 88.1 | CI, servo bench |
| servo_noise | at most 0.5 uVrms | 0.79 | 0.79 | 1.21 | CI, servo bench; listed |
| eoffset_gain, -30 mV and +30 mV | 39.5 to 40.5 dB | 40.70, 40.44 | 40.13, 40.21 | 42.01, 43.25 | CI, channel; listed |
| cmrr (stretch), 10 samples | at least 80 dB | 89.5 worst | | | CI, channel |
| fsm_bench (cocotb, FSM against the model) | 0 failed checks | 0 of 246 calibrations | | | CI |

The channel's figures moved with the servo: Chp adds to the capacitance at vg, so the held noise
rose by about 6% (2.71 to 2.84 uVrms at fast_hot), fc at slow_cold fell from 355 to 326 Hz and the
band edge there from -2.53 to -2.88 dB (CI of e85534d against this one). The noise rows do not count
the servo's own noise: the held benches keep it in reset, and its row stands apart. Nor does any row
count the kT C charge that the servo's input chopper leaves on its 15 pF integrating nodes at every
edge: a hand estimate, not simulated, puts it at 1.7 to 2.4 uVrms differential at the channel input
at 70 C (pending, servo_noise), so the running channel's noise at fast_hot is near 3.5 to 3.9 uVrms,
over the 3 uVrms that noise_total's limit allows. The zin bench
measures the input impedance with a 4 mVpp differential tone at 50 Hz (its dependence on the
amplitude: datasheet, the input impedance plot), twice: charge meters integrate each electrode's
current behind the 10 kOhm electrodes, and 4 MOhm electrodes divide the tone; the row takes the lower (note "Input
impedance at the simulator's tolerances"). The zstep bench reads the input's impedance at 50 Hz
from the charge that each chopper edge draws after a 2 mV step, in 6.6 ms; the model takes its
input from the same record and reads 12.5 to 21% under the zin bench's charge record at 50 Hz
(model_zin, listed at slow_cold; note "The model's input impedance was half the transistors'").
The held benches (noise, stability, and held.sp in the model benches) hold clkch high, which puts
every chopper in phase 1 whatever the clock generator's enable flip-flop holds, and find their
operating points in about a minute a bench; the baseband noise at slow_cold moved from 0.16 to
0.21 uVrms with the held output offset, within that operating point's own spread (note "Held
operating point speed"). The four planted faults: CHpf driven straight and Cfb drawn at twice its
unit fail zin_step, Cfb also fails model_band on the short modelband bench, and the SAR keeping a
rejected bit fails fsm_bench; the core's layout fault fails LVS. The 250 ms long run (`make long`, docs/long-run.md) ran to its end at typ
with 40.114 dB, on the commit before the last change to the servo (a tie of its inputs during
reset, since removed, which acted only in the first 50 us) and before the gain bench's edges were
written in pieces (its first 30.6 ms; not rerun since).

The crossing runs (`make crossings`, 2026-12-24, on the benches of 52b3d89) run each block's shortest bench
(bias, pseudores, comparator, calreset, trim, stability, startup, servo) at ff at 1.08 V and 70 C,
ss at 1.32 V and 70 C, and typical MOS with the passives at wcs and at bcs. Every bench but the
servo's ran through and met the rows it judges (the worst: rfb 1277 GOhm and fc 333 Hz at
ss_1v32_hot, stability_cm 10.6% at tt_passives_bcs, startup 30.5 us at tt_passives_wcs). The servo
bench finds no operating point at ss_1v32_hot, and its noise row misses at the other three
(listed). docs/crossings.md, generated by the run, holds every figure. The bias and trim benches
print figures that no row judges there; the trim bench runs without mismatch, so its offset is the
symmetric circuit's.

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
| `make test` | draws the core, runs the unit tests, the design checks that no row judges (`make checks`), then `signoff run` on `signoff/zanchop.toml` and `signoff/core.toml` side by side over every corner, then `make plots` |
| `make plots` | draws the datasheet's plots into docs/plots/ from the run `make test` leaves in build/signoff/zanchop |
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
| srst | input | the servo's reset, driven with cal (held benches hold it high) |
| cmp | output | comparator decision to the FSM |
| vdd, vss | supply | 1.08 to 1.32 V |

The FSM (`rtl/cal_fsm.sv`) takes rst_n, clk32k and cmp and drives the mode lines and the code. It
flags on `range` a search that keeps every trial (code 31), or that ends at code 0 and still reads
too high in one more decision at code 0, and raises `done` when the channel runs.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `zanchop.sp` is the top, `calfsm.sp` wraps the FSM for d_cosim |
| `rtl/` | the calibration FSM, its clock gate, its reset test and its cocotb bench against the model (`rtl/test/fsm_model_tb.sv`, `rtl/test/fsm_model_test.py`) |
| `benches/` | ngspice decks, one a bench (held.sp and cmpoffset.sp serve the model bench); `benches/clocks/` holds each transient bench's clock sources, generated by `python3 -m zanchop.clocks` |
| `model/` | the channel's real-number model and its tone bench |
| `zanchop/` | measurements (raw-file reader, sine fit, successive approximation, worst picker), the map from the extracted core's devices to its schematic's (`devices.py`) and the command benches (trim search, calibration-code check, model, FSM reset test, FSM cocotb bench, FSM flow); `zstep.py` fits the input's step; `kit.py` reads the kit's netlists; `plots.py` draws the datasheet's curves; `clocks.py` writes the benches' clock includes |
| `flow/` | the FSM's stock OpenROAD flow configuration, constraints and timing script |
| `tests/` | unit tests of the measurements; `tests/cases/` holds their inputs (`tests/cases/README.md` says which are generated, and by what); `tests/faults/` holds the planted faults' patches |
| `layout/` | the core's layout script and the script for its picture |
| `signoff/` | the sign-off configurations (`zanchop.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `benches/outside.toml` | the configuration of the runs kept outside CI (crossing corners) |
| `doc/design_review.rst` | the design review table |
| `docs/notes/` | design failures met, with cause and fix |
