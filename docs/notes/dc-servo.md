# DC servo: gate current at the integrator's input, and its outputs at CHhp's edges

The servo (`cells/servo.sp`) is a fully differential integrator on outp, outn. Its input resistors
are biased pseudo-resistor elements in strings, and it returns vsd through CHhp and Chp onto vg.
Four failures were met while it was built. The runs named below were made on 2026-12-23 outside
CI, with a scratch copy of the biased element (one PMOS 0.15u/28u, gate on prg, well at its b
terminal) and prg held from vcm at the replica's voltage. The replica is 384 fingers of 0.15u/1u
with source and well at vcm, 2 nA and its drain near 0.1 V. It sits at vcm less 91.4 mV at typ,
vcm less 202.8 mV at slow_cold and vcm plus 68.4 mV at fast_hot.

The first design (below, up to "The servo's outputs at CHhp's edges") was an unchopped cascoded
OTA with 0.15u/28u elements; it is replaced by a chopped design described in the last section.
The servo is still not wired into the channel.

## Gate current of the input pair

A PMOS pair of 20u/10u (200 um2 a side) drew 6 to 8 pA of gate current at typ. The strings
(12 elements, about 2.4 TOhm at typ for small signals) carry only fA near zero bias, so the
input nodes settled about 100 mV away from the outputs, where the strings conduct differently.
At fast_hot the integrator's DC gain fell to 0.05 (servo bench).

Fix: an NMOS pair of 4u/0.5u. It runs at a gate-source voltage near 0.1 V, where its gate current
per area is about a tenth of the PMOS's. It is cascoded so that its drains sit about 0.15 V above
vcm. With the drains at the outputs, gate-drain tunnelling of 0.7 pA at fast_hot again drove the
strings. The cascode gate comes from a PMOS follower on vcm, which draws nothing from vcm.

The cost is noise. The pair's flicker reaches the channel input scaled by Chp/Cin (10/105). The
servo bench gives 3.44 uVrms at typ, 3.27 at slow_cold and 3.90 at fast_hot over 0.5 to 300 Hz,
input-referred and shaped by the servo loop. The budget is 0.5 uVrms. A pair large enough for that
would draw pA, which the TOhm strings cannot carry. A chopped input stage (clock lines into the
servo) is the next candidate.

## Common-mode sense by elements

Elements from the outputs to the sense node conducted heavily, because the outputs sit far above
vcm (0.6 to 1.0 V) while prg is referred to vcm. They loaded the integrator. Fix: two NMOS pairs
compare each output with the reference, and their currents are summed. The common mode then stays
right at full swing.

## Long strings stop the running channel

With 12 elements a side, the eoffset deck stopped at the first chopper edges ("Timestep too
small" at 2.014 ms, typ). With the strings replaced by ideal resistors, it ran. Fix: 4 elements a
side and Cint 10 pF (f_hp 0.30 Hz at typ, 0.36 Hz at slow_cold and 0.21 Hz at fast_hot, servo
bench).

## The servo's outputs at CHhp's edges

CHhp sits between the servo's outputs and Chp, as CHfb sits between the amplifier's outputs and
Cfb. At every edge it takes Chp vsd (0.3 pC at 30 mV of electrode offset) from the outputs at
once. The outputs have 25 nA branches and little capacitance, so they jumped by most of vsd. The
running channel then stopped at the first edges (eoffset, typ, +30 mV).

Chopping Chp's top plates instead leaves the outputs alone, but it does nothing. A capacitor that
is moved whole between vgp and vgn keeps its charge, so vsd does not reach vg. The channel railed
(eoffset, typ, 6 ms).

Fix: 10 pF reservoirs from each output to vss. The outputs then give up a tenth of Chp vsd at an
edge. With 5 pF across the outputs instead, the 40 Hz gain at -30 mV was 38.70 dB.

Status, eoffset bench at typ, 28 ms with the servo's Cint started at its nominal settled charge:

| eoff | 40 Hz gain | differential output DC | wall time |
|---|---|---|---|
| -30 mV | 40.70 dB | +65 mV | 284 s |
| +30 mV | 39.30 dB | -67 mV | 259 s |

Both rows miss. The gain moves with the offset's sign, which points at the tenth of Chp vsd that
arrives late at every edge. A stiffer drive for Chp is needed. The DC is the error of the nominal
initial charge (about 2% of vsd), which the 0.3 Hz loop cannot remove in 28 ms.

At eoff = 0 the deck stopped at 15.7 ms (typ). At +30 mV it stopped at 2.014 ms at slow_cold and
at 7.87 ms at fast_hot. All of these stops are "Timestep too small" at chopper edges.

The held operating point with the servo in the channel did not converge either. The run was the
noise bench at typ, with the servo in reset, prg held as above and nodesets on the servo's nodes.

## Second design: a chopped current-mirror OTA (2026-12-24)

Three faults of the first design, found with the servo bench and scratch copies of it on
2026-12-24:

- **The bench biased the strings at the wrong level.** It drove the outputs about vcm, but the core
  sets its output common mode at vdd/2. The strings' inputs rest at the outputs' level, 0.1 vdd
  above the vcm that prg is referred to, where an element conducts about 30 times more: with the
  outputs at vdd/2 the first design's f_hp was 7.0 Hz at typ, 7.2 at slow_cold and 3.8 at
  fast_hot. Fix: the bench drives the outputs about vdd/2, and the elements are 0.15u/400u.
- **Its output could not swing at slow_cold.** The cascodes' floor and the pmos loads' ceiling
  left under 0.1 V either side of any one reference over the corners, where 30 mV of electrode
  offset asks +-0.16 V a side. Fix: a current-mirror OTA. The pair drives pmos diodes through a
  chopper, and the mirrors and the nmos sinks drive the outputs, about 0.2 V from either rail.
  The output reference is then vcm itself.
- **Its pair's flicker.** The held sweep counts the pair's flicker at baseband. Fix: the pair sits
  between two choppers on CHout's phases, one at its gates and one at its drains (the diodes, the
  low-impedance nodes). The bench holds them in phase 1, and the post-processing counts the
  devices between them at their density at 2.048 kHz (`servo_density` in zanchop/post.py).

The operating point at slow_cold still did not converge with the bias cell in the bench: source
stepping stalled at its first step, and gmin stepping failed. It converged with prg from an
ideal source at the replica's value, and with the bias cell once prg's nodeset sat at the
replica's value. The bench now starts prg at that value, as a curve in vdd through the three
corners' values. Crossing corners may need their own start.

Sizing steps, servo bench at typ and fast_hot (scratch copies, 2026-12-24):

| step | f_hp (typ, fast_hot) | noise at the input, choppers running (typ, fast_hot) | largest parts |
|---|---|---|---|
| elements 8 x 400u, pair 1u/1u, mirrors and sinks 2u/16u | 0.038, 0.010 Hz | 1.73, 2.15 uVrms | mirrors, sinks |
| elements 4 x 160u, mirrors and sinks 2u/64u | 1.11, 0.57 Hz | 1.28, 1.61 uVrms | pair at 2 kHz, strings, reset switch |
| elements 4 x 400u, pair 2u/2u, reset switch 0.15u/1u | 0.29, 0.14 Hz | 1.04, 1.45 uVrms | strings' last elements, reset switch |
| as above, reset switch pmos | 0.29, 0.14 Hz | 1.10, 1.71 uVrms | reset switch |

Further steps, servo bench at typ, slow_cold and fast_hot (2026-12-24; from here on the input
chopper's switches count at baseband, since their leakage flows into the inputs ahead of the
chopping):

| step | f_hp | noise at the input, choppers running | largest parts at fast_hot |
|---|---|---|---|
| input reset switch's gate held at vcm when off (typ only) | 0.29 Hz | 2.47 uVrms | the switch's channel, barely off |
| input chopper nmos only (no pmos junctions to vdd), Cint 15 pF | 0.19, 0.22, 0.08 Hz | 0.90, 0.90, 1.33 uVrms | the input switches' leakage, the reset switch |
| tail 100 nA; the input chopper's switches, all on, as the input reset | 0.18, 0.23, 0.07 Hz | 0.80, 0.79, 1.21 uVrms | the input switches' leakage, the strings' last elements |

The servo's noise row (servo_noise, at most 0.5 uVrms, the plan's budget) is not met; the figures
of the sign-off run are in the README. The noise rows of the channel do not count the servo:
the held benches keep it in reset.

## The servo in the channel (2026-12-24)

Wired in the top cell: CHhp (a chopper cell on CHfb's phases) and Chp, 10 feedback units a side,
onto vgp and vgn; the servo's choppers on CHout's phases; its reset on srst. Chp adds to the
capacitance at vg, so the held noise rose from 2.36 to 2.52 uVrms at typ and from 2.71 to 2.87 at
fast_hot, fc at slow_cold fell from 355 to 326 Hz and the band edge at typ from -2.18 to -2.48 dB
(noise, stability and band benches).

- **The inputs' common mode.** Only the TOhm strings set it, over seconds. Started low, the pair
  was off and held its outputs low through Cint, and the servo sat with its outputs near vss
  (eoffset bench, typ, with Cint's charge set at the wrong levels). Three ties of the pair's gates
  during reset were tried, and each broke a met row, so none is in the design (listed, dc_servo):
  to the channel's outputs, they shorted those through the input chopper while the held benches
  and the calibration's integration ran (held gain 9.6 dB, cal_code 7 to 11 in a sign-off run);
  to the servo's own outputs, the held operating point did not converge at typ and slow_cold
  (stability bench); to vcm, they loaded vcm and the start-up at slow_cold took 398 us against
  200 (startup bench). In the channel benches the servo starts from reset with its inputs where
  the supply ramp leaves them; nothing at 40 Hz depends on it.
- **Its start in the eoffset bench.** The bench starts Cint at the charge that holds the offset.
  Set at their final levels, the servo's outputs sat above the ramping supply, lost their charge
  through the mirrors' junctions, and pulled the inputs to -0.6 V. Started about 0 V, only the
  charge across Cint carries on, and the servo powers up around it.
- **The 40 Hz gain with an electrode offset.** With 30 mV between the electrodes the 40 Hz gain
  is 41.22 dB at -30 mV and 40.70 dB at +30 mV (typ), against 40.11 dB without the offset
  (eoffset bench, `--at eoff=0`). The servo's output then carries 0.93% of vod at 40 Hz, twenty
  times its response in the servo bench. With the servo's own choppers held, the same run gave
  40.07 dB, with vsd/vod 0.06% at 40 Hz (a scratch copy of the bench at -30 mV). With the servo
  chopped at half the chopper frequency (a divider on co1), it gave 42.04 dB, so the edges that
  CHhp leaves on the servo's outputs are not the cause. In every case the output kept a DC of
  60 to 240 mV, which biases the strings' elements far from their centre, where they conduct
  many times more. The loss of the integrator's DC gain to the input chopper (the pair's gate
  capacitance moved between the inputs at every edge is a resistance of about 14 GOhm across
  them) is the next suspect. The row eoffset_gain is listed.
