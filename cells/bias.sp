* zanchop bias
.subckt bias iref vcm itail pcas prg vdd vss

* reference diode, 100 nA from the bench
xnref iref iref vss vss sg13_lv_nmos w=1u l=4u
* long L: matching and output resistance of every mirror below

* pmos gate line
xnmir itail iref vss vss sg13_lv_nmos w=1u l=4u
xpdio itail itail vdd vdd sg13_lv_pmos w=1u l=4u
* the pmos unit: 1u/4u at 100 nA, copied by the tail, loads, trim and cmfb

* pmos cascode gate
xnpc pcas iref vss vss sg13_lv_nmos w=1u l=4u
xppc pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=8u
* narrow long diode: its VSG exceeds the cascode's by the load's saturation margin

* mid-rail reference: five equal diodes, each in its own well, so vcm = 0.4 vdd
* 12u/0.5u: at slow_cold each diode sees only 0.22 V, deep in weak inversion, and a 1u/2u stack took
* over 400 us to charge vcm; 8u/0.5u settled in 200.6 us there once the replica of the pseudo-resistor
* bias drew on vcm (without the bias lines' decoupling), this one in 173 us (startup bench, slow_cold)
xpv1 t1 t1 vdd vdd sg13_lv_pmos w=12u l=0.5u
xpv2 t2 t2 t1 t1 sg13_lv_pmos w=12u l=0.5u
xpv3 vcm vcm t2 t2 sg13_lv_pmos w=12u l=0.5u
xpv4 t4 t4 vcm vcm sg13_lv_pmos w=12u l=0.5u
xpv5 vss vss t4 t4 sg13_lv_pmos w=12u l=0.5u

* gate line prg of the pseudo-resistor elements (cells/pseudores.sp), held by a replica in a loop
* replica: 920 fingers of the elements' 0.15u/1u unit, source and well at vcm, carrying the 1.85 nA
* below, so about 2 pA a finger; an element with its gate on prg and both ends near vcm carries the
* same density, so its resistance follows the thermal voltage over this current, not the corner
xprep rd prg vcm vcm sg13_lv_pmos w=138u l=1u ng=920
* the replica's current, mirrored 1:1 against the reference
* 0.3u/20u: at 1.85 nA their gate sits 0.05 to 0.2 V up, so the replica keeps 0.2 V or more across it
xnrd rd rd vss vss sg13_lv_nmos w=0.3u l=20u
xnre re rd vss vss sg13_lv_nmos w=0.3u l=20u
* 1u/200u on the 1u/4u unit line: 1.85 nA within 1% over the three corners (a composite of 50 units
* in series); a 0.15u/60u source gave 0.77 to 1.61 nA, its narrow-width shift moving with the corner
xpre re itail vdd vdd sg13_lv_pmos w=1u l=200u
* the same current into vcm, which the replica draws from it: uncompensated, the diode stack's
* high resistance at slow_cold let vcm fall 60 mV (0.372 V against 0.432 V)
xpvc vcm itail vdd vdd sg13_lv_pmos w=1u l=200u
* driver: re falls when the replica carries more than the reference, and the nmos lets prg rise
* 0.5u/8u at 50 nA: its gate sits 0.17 V or more up, so the mirror output keeps its headroom
xnpg prg re vss vss sg13_lv_nmos w=0.5u l=8u
* 1u/4u on the unit line, 100 nA: prg moves under a chopper edge's charge with about 1/gm; with
* 50 nA and 2 pF below, the gain deck stopped with 'Timestep too small' at a chopper edge (3.97 ms,
* typ), with 100 nA and 3.9 pF it ran through (scratch runs cut at 4.3 ms)
xppg prg itail vdd vdd sg13_lv_pmos w=1u l=4u
* Miller capacitor, 2 pF: the loop's dominant pole
xcpc prg re cap_cmim w=36u l=36u
* 3.9 pF on prg against the charge of the chopper edges
xcpg prg vss cap_cmim w=51u l=51u
.ends bias
