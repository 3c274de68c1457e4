* zanchop dc servo
.subckt servo outp outn vsp vsn srst ibias vcm prg vdd vss

* input resistors, 4 biased elements a side in back-to-back pairs, each 0.15u/28u on prg
* about 0.5 TOhm at typ: with 10 pF the integrator crosses unity near 30 mHz, and f_hp, ten times
* that through Chp/Cfb, stays between 0.2 and 0.4 Hz over the corners. Each pair shares its well node, so the string conducts alike
* both ways and does not rectify the output's ripple. Strings of 12 elements a side stopped the
* running channel with 'Timestep too small' at the first chopper edges.
xrp1 outp rp1 prg vdd vss pseudores l=28u
xrp2 rp2 rp1 prg vdd vss pseudores l=28u
xrp3 rp2 rp3 prg vdd vss pseudores l=28u
xrp4 gp rp3 prg vdd vss pseudores l=28u
xrn1 outn rn1 prg vdd vss pseudores l=28u
xrn2 rn2 rn1 prg vdd vss pseudores l=28u
xrn3 rn2 rn3 prg vdd vss pseudores l=28u
xrn4 gn rn3 prg vdd vss pseudores l=28u

* integrating capacitors, 10 pF a side: Rint's noise in the band falls with Cint
* the outputs are crossed (vsp on the gn side), so vsp - vsn rises with outp - outn
xcip gp vsn cap_cmim w=81.58u l=81.58u
xcin gn vsp cap_cmim w=81.58u l=81.58u

* output reservoirs, 10 pF a side
* CHhp takes Chp vsd from the outputs at every chopper edge. With these the outputs give up a tenth
* of it and the 25 nA branches restore it within about a microsecond; with 5 pF across the outputs
* the 40 Hz gain at -30 mV of electrode offset was 38.7 dB, and with none the transient stopped
* at the first edges
xcrp vsp vss cap_cmim w=81.58u l=81.58u
xcrn vsn vss cap_cmim w=81.58u l=81.58u

* reset while srst is high: inputs and outputs shorted, Cint keeps only its common-mode charge
xsrinv srstb srst vdd vss sg13g2_inv_1
* inputs: nmos only, 0.15u/0.3u as at the calibration switches, so the leakage into the TOhm inputs is fA
xsrg gp srst gn vss sg13_lv_nmos w=0.15u l=0.3u
* outputs: a transmission gate, since they sit up to 1 V
xsrn vsp srst vsn vss sg13_lv_nmos w=0.5u l=0.3u
xsrp vsp srstb vsn vdd sg13_lv_pmos w=0.5u l=0.3u

* tail, two nmos units in series from the sink line: about 50 nA
xntail1 tail1 ibias vss vss sg13_lv_nmos w=2u l=8u
xntail2 tail ibias tail1 vss sg13_lv_nmos w=2u l=8u

* input pair, nmos, cascoded
* 4u/0.5u: the inputs hang on TOhm strings, so their gate current must stay at fA; a wide nmos sits
* at a gate-source voltage near 0.1 V, where its gate current per area is a tenth of the pmos's
xnin1 dp gp tail vss sg13_lv_nmos w=4u l=0.5u
xnin2 dn gn tail vss sg13_lv_nmos w=4u l=0.5u
* the cascodes hold the input drains about 0.15 V above vcm: with the drains at the outputs,
* gate-drain tunnelling of 0.7 pA at fast_hot drove the strings and left the integrator a gain of 0.05
xncp vsn cg dp vss sg13_lv_nmos w=2u l=0.5u
xncn vsp cg dn vss sg13_lv_nmos w=2u l=0.5u
* cascode gate: a pmos follower from vcm, whose gate draws nothing from vcm
xpsfb cg cmref vdd vdd sg13_lv_pmos w=1u l=4u
xpsf vss vcm cg cg sg13_lv_pmos w=1u l=1u

* loads, 25 nA each on the cmfb line
* 1u/8u, half the cmfb diode
xpldp vsn cmc vdd vdd sg13_lv_pmos w=1u l=8u
xpldn vsp cmc vdd vdd sg13_lv_pmos w=1u l=8u

* output common-mode reference, a pmos diode below vdd: the nmos pair's drains need the room above vcm
xnref1 ref1 ibias vss vss sg13_lv_nmos w=2u l=8u
xnref2 ref2 ibias ref1 vss sg13_lv_nmos w=2u l=8u
xnref3 ref3 ibias ref2 vss sg13_lv_nmos w=2u l=8u
xnref4 cmref ibias ref3 vss sg13_lv_nmos w=2u l=8u
xpref cmref cmref vdd vdd sg13_lv_pmos w=1u l=4u

* cmfb: each output against the reference in a pair of its own, the pairs' currents summed
* The outputs' gates sense the common mode directly: biased elements at the outputs, far above
* vcm, would conduct and load the integrator. Summed pairs keep the common mode right at full swing.
xncat1 cat1 ibias vss vss sg13_lv_nmos w=2u l=8u
xncat2 cat2 ibias cat1 vss sg13_lv_nmos w=2u l=8u
xncat3 cat3 ibias cat2 vss sg13_lv_nmos w=2u l=8u
xncat4 cata ibias cat3 vss sg13_lv_nmos w=2u l=8u
xncbt1 cbt1 ibias vss vss sg13_lv_nmos w=2u l=8u
xncbt2 cbt2 ibias cbt1 vss sg13_lv_nmos w=2u l=8u
xncbt3 cbt3 ibias cbt2 vss sg13_lv_nmos w=2u l=8u
xncbt4 catb ibias cbt3 vss sg13_lv_nmos w=2u l=8u
xnca1 cmo vsp cata vss sg13_lv_nmos w=1u l=1u
xnca2 cmc cmref cata vss sg13_lv_nmos w=1u l=1u
xncb1 cmo vsn catb vss sg13_lv_nmos w=1u l=1u
xncb2 cmc cmref catb vss sg13_lv_nmos w=1u l=1u
* diodes carrying the summed halves, twice a load
xpcmd cmc cmc vdd vdd sg13_lv_pmos w=2u l=8u
xpcmo cmo cmo vdd vdd sg13_lv_pmos w=2u l=8u
.ends servo
