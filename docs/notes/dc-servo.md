# DC servo: gate current at the integrator's input, and its outputs at CHhp's edges

The servo (`cells/servo.sp`) is a fully differential integrator on outp, outn. Its input resistors
are biased pseudo-resistor elements in strings, and it returns vsd through CHhp and Chp onto vg.
Four failures were met while it was built. The runs named below were made on 2026-12-23 outside
CI, with a scratch copy of the biased element (one PMOS 0.15u/28u, gate on prg, well at its b
terminal) and prg held from vcm at the replica's voltage. The replica is 384 fingers of 0.15u/1u
with source and well at vcm, 2 nA and its drain near 0.1 V. It sits at vcm less 91.4 mV at typ,
vcm less 202.8 mV at slow_cold and vcm plus 68.4 mV at fast_hot.

As landed, the servo is not wired into the channel (its noise, below, breaks the baseband budget),
and its bench takes prg from the design's bias cell (920-finger replica, cells/bias.sp) with 0.15u/28u
elements: f_hp 0.127 Hz at typ and 0.079 Hz at fast_hot, phase -90.4 and -89.6 deg, margin 89.6 and
90.4 deg, 3.49 and 3.99 uVrms at the input; at slow_cold its operating point does not converge
(servo bench in the CI run, 2026-12-23; listed in signoff/pending). The servo's noise figures
quoted below scale Chp/Cin with 105 units of Cin; the design has 103.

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
