# zanchop datasheet

zanchop is one ECG channel for IHP SG13G2 that you place beside your own logic: a capacitively
coupled chopper amplifier with 40 dB of gain over 0.5 to 300 Hz, an input impedance raised by a
positive-feedback loop, a DC servo that holds electrode offsets off the output, and a 5-bit offset
trim that a successive-approximation FSM sets once after reset. It runs from one 1.08 to 1.32 V
rail with sg13_lv MOS over 0 to 70 C, from a 100 nA bias current, a 32.768 kHz clock and a
2.048 kHz chopper clock.

Every figure below names the run that made it and says whether it comes from the transistors with
the core drawn and extracted ("extracted core": the channel configuration simulates the core from
its layout and every other block as its schematic, with estimated wire and plate loads), from the
schematic alone, or from the real-number model. The runs are the sign-off's, from the clean-clone CI run of commit 52b3d89 on 2026-12-24
(`.ci/run`, which runs `signoff run` on both configurations; 57 minutes on 8 cores).

## Block diagram

```
              all choppers at 2.048 kHz, phase 1 shown
 inp ─ CHin ─ cip ─┬─ Cin 9.8p ─ vgp ─┐  folded-cascode OTA,     ┌─ outp ─┬─ CHfb straight ─ Cfb ─┬─ vgp
 inn ─ CHin ─ cin ─┤              vgn ─┤  PMOS pair, CHout and    ├─ outn ─┤     Rfb across Cfb ─┘
                   │                   │  trim DAC at the fold    │        └─ CHpf crossed ─ Cpf ─ cip, cin
                   └──── Cpf ◄─────────┘  nodes, CMFB             └─ CL 43p across the outputs
  servo: outp, outn → chopped integrator → vsp, vsn → CHhp → Chp (10 units) → vgp, vgn
  calsw: cip, cin, vgp, vgn to vcm and outp to outn during calibration
  comparator on outp, outn → cal_fsm → t4..t0, cal, orst, strobe, chop_en
```

The gain is Cin/Cfb. At every chopper edge the chopped Cin draws charge from the electrodes; Cpf,
driven through CHpf by the output that moves with each input, returns most of it, which raises the
input impedance (the boost). The servo integrates the outputs at baseband and feeds the result back
through Chp onto the amplifier's inputs, so an electrode's DC offset does not reach the output; it
sets the high-pass corner of the running channel.

## Pins

| pin | direction | what you connect |
|---|---|---|
| inp, inn | analog input | the two signal electrodes |
| vcm | analog output | the body (reference) electrode; mid-rail reference, 0.4 vdd |
| outp, outn | analog output | the differential output, outn - outp = G (inp - inn); the benches load it with the comparator alone, so check your ADC's input load against it |
| iref | analog input | 100 nA bias current into the pin from a high-impedance source (the benches use 97.7 MOhm from a 10 V ramp) |
| clkch | digital input | 2.048 kHz chopper clock, 50% duty |
| cal, orst, srst, strobe, chop_en, t4..t0 | digital input | from the calibration FSM; tie srst to cal |
| cmp | digital output | the comparator's decision, to the FSM |
| vdd, vss | supply | 1.08 to 1.32 V |

The FSM (`rtl/cal_fsm.sv`, synthesisable) has the ports rst_n and clk32k (from your system), cmp
(from the channel), and cal, orst, strobe, chop_en, t[4:0], done and range. Release rst_n with
clk32k running; done rises when the channel runs, and range tells you that the amplifier's offset
lies beyond the trim range.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| bias current into iref | | 100 | | nA |
| chopper clock clkch | | 2.048 | | kHz |
| FSM clock clk32k | | 32.768 | | kHz |
| electrode resistance, each | | 10 | | kOhm |

The three corners every figure is taken at: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C,
passives at their worst case) and fast_hot (ff, 1.32 V, 70 C, passives at their best case).

## Electrical characteristics

Over the three corners; "min" and "max" are the least and greatest of them, "typ" the typical
corner's. Source: X, the transistors with the core drawn and extracted (the channel
configuration); D, the drawn core alone, extracted, with the other blocks as schematics (the core
configuration); S, the schematic of a block alone; M, the real-number model. Every figure is from
the clean-clone CI run of commit 52b3d89 unless the row says otherwise.

| parameter | conditions | min | typ | max | limit | unit | source, bench |
|---|---|---|---|---|---|---|---|
| gain | 40 Hz, 1 mVpp, choppers running | 39.99 | 40.11 | 40.11 | 39.5 to 40.5 | dB | X, gain |
| gain, drawn core | the same | 39.99 | 40.11 | 40.11 | 39.5 to 40.5 | dB | D, gain (core configuration) |
| gain from reset | FSM calibrates, then 40 Hz | 39.95 | 40.09 | 40.10 | 39.5 to 40.5 | dB | X, channel (FSM in d_cosim) |
| gain of the model | 40 Hz, 1 mVpp | 39.92 | 40.32 | 40.32 | 39.5 to 40.5 | dB | M, modelband |
| model less transistors | 40 Hz, magnitude | 0.07 | 0.21 | 0.21 | at most 0.3 | dB | M and X, model |
| upper band edge | 300 Hz gain less 40 Hz gain, running | -2.88 | -2.49 | -2.22 | at least -3 | dB | X, band |
| closed-loop corner, held | choppers held | 326 | 375 | 401 | at least 300 | Hz | X, stability |
| high-pass corner | the servo's, running | 0.075 | 0.18 | 0.23 | at most 0.5 | Hz | S, servo |
| input noise, held estimate | 0.5 to 300 Hz, around 2.048 kHz | 2.36 | 2.51 | 2.84 | at most 3 | uVrms | X, noise (.noise, choppers held) |
| input noise, baseband part | 0.5 to 300 Hz, devices after the last chopper | 0.12 | 0.12 | 0.21 | at most 1.2 | uVrms | X, noise |
| input noise, both parts | root sum | 2.37 | 2.51 | 2.85 | at most 3 | uVrms | X, noise |
| servo's noise at the input | 0.5 to 300 Hz | 0.79 | 0.79 | 1.21 | at most 0.5, not met | uVrms | S, servo |
| input impedance | 50 Hz, 4 mVpp differential, lower of two methods; depends on the amplitude (see the input impedance plot) | 289 | 289 | 430 | at least 100 | MOhm | X, zin |
| input impedance, from a step | 50 Hz, from the charge per chopper edge after a 2 mV step | 264 | 264 | 399 | at least 100 | MOhm | X, zstep |
| input impedance, model | 50 Hz, the same 4 mVpp tone; 14.4, 21.0 and 12.5% under the transistors' charge record (308, 344 and 456 MOhm) at typ, slow_cold and fast_hot | 264 | 264 | 399 | within 20% of the transistors', not met at slow_cold | MOhm | M, model (listed, model_zin) |
| CMRR | 50 Hz, electrodes 20% apart, 10 mismatch samples at typ | 89.5 | | 119.3 | at least 80 | dB | X, cmrr |
| THD | 5 mVpp, 40 Hz; the model's, from its soft output limit alone: the transistors distort several times more | 0.10 | 0.10 | 0.31 | at most 1 | % | M, model |
| output swing knee | outp - outn, soft limit's VSW | 0.31 | 0.90 | 1.03 | | V | S, the model bench's open loop |
| offset after trim | 40 mismatch samples at 0 and at 70 C, slow_cold | | | 0.40 | at most 1.5 | mV | S, trim (operating points) |
| offset before trim | the same, mid code | -1.56 | | 1.05 | | mV | S, trim |
| calibration time | reset release to done | 1.67 | 1.67 | 1.67 | at most 3 | ms | X, channel |
| FSM's code against the trim search's | 2 mismatch samples | | 0 | 0 | at most 1 | codes | X, calcheck |
| supply power | choppers running, comparator idle | | 4.79 | | at most 6.5 | uW | X, power (typ only) |
| start-up | supply ramp to output and inputs settled | 24 | 29 | 123 | at most 200 | us | X, startup |
| gain with 30 mV between the electrodes | 40 Hz, either sign | 40.13 | 40.44, 40.70 | 43.25 | 39.5 to 40.5, not met | dB | X, eoffset |
| servo acquisition | 30 mV offset, to within 30 mV of output | 4.7 | 5.1 | 11.3 | | s | M, model |
| output ripple | 2.048 kHz fundamental on outp - outn, at mid code without mismatch; far larger after calibration (see Output ripple) | 0.021 | 0.021 | 0.102 | | mV | X, the model bench's transient |


## Calibration

After rst_n rises the FSM holds cal high: CHin opens, the inputs and the amplifier's gates go to
vcm, and the servo is held in reset. For each of the five trim bits, from the top, the FSM sets the
trial code, releases the output reset and lets the open-loop amplifier integrate its own offset on
CL for 8 cycles of clk32k, then strobes the comparator; a high decision (outp above outn) drops the
bit. When the search ends at code 0 the FSM makes one more decision at code 0 and sets range only if
code 0 still reads too high; a search that keeps every bit (code 31) sets range too. One cycle of
output reset, one of settling, then cal falls, chop_en rises on a clkch edge, done rises and the
FSM's clock stops.

| figure | typ | slow_cold | fast_hot | from |
|---|---|---|---|---|
| calibration time, reset release to done | 1.67 ms | 1.67 ms | 1.67 ms | transistors with the FSM in d_cosim (row cal_time), the clean-clone CI run of commit 52b3d89 |
| the same when the search ends at code 0 | 65 cycles, 1.98 ms | | | the FSM's cocotb bench against the model (`signoff sim signoff/zanchop.toml fsm_bench`, 2026-12-24; CI prints its failures only) |
| trim step at the amplifier's input | 0.412 mV | 0.340 mV | 0.529 mV | the model bench's trim deck, codes 16 and 17, the clean-clone CI run of commit 52b3d89 |
| trim range, 16 steps either way of mid code | +-6.6 mV | +-5.4 mV | +-8.5 mV | the same |
| comparator threshold on outp - outn | -0.25 mV | -0.15 mV | -0.35 mV | the model bench's comparator ramp, the clean-clone CI run of commit 52b3d89 |
| calibration's integrating gain, 8 cycles | 61 | 55 | 65 | KINT times 8/32768 s, the model bench's open-loop .ac, the clean-clone CI run of commit 52b3d89 |

The normal search takes 55 cycles of clk32k from the reset release; one that ends at code 0 takes
ten more for its extra decision. The comparator's threshold, divided by the integrating gain, is
under 7 uV at the amplifier's input, far below a trim step. At slow_cold the trim range is about
+-5.4 mV, under the plan's +-8 mV: an amplifier offset beyond it sets range and is left partly
untrimmed. Over the sign-off's 40 mismatch samples at 0 and at 70 C the untrimmed offset stayed
within -1.56 to +1.05 mV, and every sample trimmed to 0.40 mV or less.

## Electrode offset and the servo's acquisition

While the choppers run, an electrode's DC offset is chopped with the signal and would come out at
full gain; the servo integrates the output and returns the offset's charge through Chp. It starts
from rest after every calibration (its reset is driven with cal), so with an offset between the
electrodes the output first sits at its swing, then returns.

With 30 mV between the electrodes, the model (its servo corner, gain and output swing from the
block runs at each corner) takes 5.1 s at typ, 4.7 s at slow_cold and 11.3 s at fast_hot after
calibration until outp - outn stays within 30 mV, a hundredth of what the offset would give at full
gain (model bench, the clean-clone CI run of commit 52b3d89). The time follows the servo's corner f_hp, 0.18, 0.23 and 0.075 Hz
(servo bench): the output first slews at the swing, then settles with 1/(2 pi f_hp).

Once held, the offset should leave the gain alone; on the transistors it does not yet: with the
servo's integrator started where it holds +-30 mV, the 40 Hz gain reads 40.70 and 40.44 dB at typ, 40.13 and 40.21 dB at
slow_cold and 42.01 and 43.25 dB at fast_hot for -30 and +30 mV (eoffset
bench, the clean-clone CI run of commit 52b3d89), outside the 39.5 to 40.5 dB the gain row asks. The cause is not found; the
servo's own choppers are implicated (listed as eoffset_gain, note "DC servo").

## Output ripple

The choppers leave a ripple at 2.048 kHz on the output: the residue of the amplifier's offset and
of the switches' charge after CHout. Its fundamental on outp - outn, from the transistors' 40 Hz
transient in the model bench (the gain bench's circuit, trim at mid code 16, no mismatch), is
0.021 mV at typ, 0.063 mV at slow_cold and 0.102 mV at fast_hot (the clean-clone CI run of commit
52b3d89).

These figures hold at mid code without mismatch, where the amplifier's offset is nulled. After
calibration the offset that the trim leaves, anywhere within one trim step (0.340 to 0.529 mV at
the amplifier's input, table under Calibration), is chopped onto the output, and the ripple is then
far larger than these figures. No bench of the sign-off reads the ripple after calibration, so
this datasheet gives no figure for it: do not size an ADC's anti-alias filter or a 2.048 kHz notch
from the figures above. The model adds the mid-code figure as a sine at 2.048 kHz, so it
understates the ripple after calibration.

## Curves

Made by `make plots` (zanchop/plots.py) from the clean-clone CI run of commit 52b3d89's channel sign-off (build/signoff/zanchop of that run).

![gain against frequency](plots/gain.png)

The closed loop's gain with the choppers held (stability bench, solid) at the three corners, and
the model's band (dashed): G with the servo's high-pass corner and the high corner FC. With the
choppers held the feedback element conducts at baseband and sets a low corner near 10 to 25 Hz
that the running channel does not have; running, the servo sets it, 0.075 to 0.23 Hz. The running
channel's band edge is measured by the band bench (table above).

![input noise density in both domains](plots/noise.png)

The input-referred noise density in the two domains of a chopped channel: solid, the held .noise
around 2.048 kHz, plotted at the baseband frequency it lands on, which is where the choppers put
the amplifier's own noise (its flicker sits at 2.048 kHz); dashed, the devices after the last
output chopper, whose noise stays at baseband. ngspice has no periodic noise analysis: both are
estimates from .noise with the choppers held, and the servo's own noise (servo bench) is not in
them. Nor is the kT C charge that the servo's input chopper leaves on its 15 pF integrating nodes
at every edge, which no held bench sees: a hand estimate, not simulated, puts it at 1.7 to 2.4
uVrms differential at the input at 70 C, so the running channel's noise at fast_hot is near 3.5 to
3.9 uVrms, over 3 (servo_noise in `signoff/pending`).

![input impedance against frequency](plots/zin.png)

The input impedance of the model, Z0 / (1 - K0 / (1 + j f / FD)), with Z0, K0 and FD from the
charge that the pins draw in each chopper half period after a 2 mV step (zstep bench), and the
transistors' figure at 50 Hz with a 4 mVpp differential tone (zin bench, the lower of its two
methods) as points. The boost returns most of Cin's charge at the very edge that draws it, so the
impedance is nearly flat up to the loop's corner and falls to Z0 above it. At 4 mVpp the model
reads 12 to 21% under the transistors' charge record at 50 Hz, on the safe side: use the
transistors' figure (model_zin, listed at slow_cold).

The transistors' impedance depends on the input's amplitude; the model's does not. The boost
returns charge in proportion to the output and weakens as the output grows: the impedance is
higher at smaller inputs, and larger inputs lower it. At the typical corner it falls under the
specification's 100 MOhm well before the output reaches its swing knee, so do not read the knee as
the range over which the input impedance holds.

![offset before and after trim](plots/offset.png)

The amplifier's input offset over the 40 mismatch samples at 0 and at 70 C (slow process, 1.08
V), before trim (at mid code) and after the trim search picks its code, each set sorted by size;
the specification allows 1.5 mV after trim.

![layout of the core](core-layout.png)

The core (the OTA with CHin and CHout) as `layout/core.py` draws it on the kit's PCells: the input
pair cross-coupled in a common-centroid quad with dummies, the fold sinks in three interdigitated
rows, the output sources interdigitated, the choppers mirrored about the pair's axis (`make layout`,
picture by `make layout-png`).

## What is not met

The channel's sign-off ends SIGNOFF OPEN, not PASS: every row it misses is on the pending list
(`signoff/pending`, printed by CI). The drawn core's sign-off ends SIGNOFF PASS. Open, in short:

- the servo's noise at the channel input, 0.79 to 1.21 uVrms against 0.5 (servo_noise, three
  designs tried), before the kT C charge of its input chopper, estimated by hand at 1.7 to 2.4
  uVrms more at 70 C;
- the 40 Hz gain with 30 mV between the electrodes, 40.13 to 43.25 dB against 39.5 to 40.5
  (eoffset_gain, three designs tried);
- the servo's input common mode, set by its pseudo-resistor strings alone, and its operating point
  at the crossing corner ss at 1.32 V and 70 C (dc_servo, crossings);
- the model's input impedance, 12.5 to 21.0% under the transistors' at 50 Hz against 20% (model_zin,
  at slow_cold; four ways of taking its input tried);
- the model's servo, a linear integrator with no limit on its correction and no fast-settle
  interval, which the servo does not have yet (model_servo);
- CI's run time, 57 minutes on 8 cores (40 in a second run of the same figures): under the 60 it must stay under, over the 30 aimed at
  (run_time).

All four planted faults are caught by the sign-off: CHpf driven straight (zin_step), Cfb drawn at
twice its unit (zin_step, and the model's band on the modelband bench), the SAR keeping a bit the comparator rejected (fsm_bench),
and the input pair's cross-coupling wired to the wrong device in the layout (LVS).
