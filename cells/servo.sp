* zanchop dc servo: a chopped fully differential integrator on the outputs
* vsp - vsn rises with the integral of outp - outn (non-inverting). The OTA is a current-mirror OTA
* whose nmos pair sits between two choppers on the phases of CHout (c1, c2; phase 1 straight): its
* flicker leaves the baseband, where the servo's output noise reaches the channel's input through
* Chp/Cin. The devices after the second chopper (mirrors, output sinks) are long for flicker.
.subckt servo outp outn vsp vsn srst itail vcm prg c1 c1b c2 c2b vdd vss

* input resistors, 4 biased elements a side in back-to-back pairs, each 0.15u/400u on prg
* The inputs sit at the channel's output common mode (vdd/2), 0.1 vdd above the vcm that prg is
* referred to, where an element conducts about 30 times more than at vcm: 0.15u/28u elements gave
* f_hp near 7 Hz there. With 400u, f_hp is 0.29, 0.33 and 0.14 Hz at typ, slow_cold and fast_hot
* (servo bench, 10 pF Cint). Each pair shares its well node, so the string conducts alike both ways.
xrp1 outp rp1 prg vdd vss pseudores l=400u
xrp2 rp2 rp1 prg vdd vss pseudores l=400u
xrp3 rp2 rp3 prg vdd vss pseudores l=400u
xrp4 gp rp3 prg vdd vss pseudores l=400u
xrn1 outn rn1 prg vdd vss pseudores l=400u
xrn2 rn2 rn1 prg vdd vss pseudores l=400u
xrn3 rn2 rn3 prg vdd vss pseudores l=400u
xrn4 gn rn3 prg vdd vss pseudores l=400u

* integrating capacitors, 15 pF a side: the leakage currents at the TOhm inputs (the reset switch's
* gate tunnelling, the strings' DC current) make noise currents that Cint integrates; with 10 pF
* the servo gave 1.21 uVrms at the channel input at fast_hot, with 15 pF 0.98 (servo bench)
* the outputs are crossed (vsn on the gp side), so vsp - vsn rises with outp - outn
xcip gp vsn cap_cmim w=100u l=100u
xcin gn vsp cap_cmim w=100u l=100u

* output reservoirs, 10 pF a side: CHhp takes Chp vsd from the outputs at every chopper edge, and
* with these the outputs give up a tenth of it
xcrp vsp vss cap_cmim w=81.58u l=81.58u
xcrn vsn vss cap_cmim w=81.58u l=81.58u

* reset while srst is high: outputs shorted here, inputs shorted by the input chopper's four
* switches, all on (below), so that Cint keeps only its common-mode charge. A switch of its own
* across the inputs, one nmos 0.15u/1u with its gate low, was the largest part of the servo's noise
* at fast_hot (0.43 uVrms at the channel input): its gate-overlap tunnelling is a current into the
* TOhm inputs. A pmos there gave more.
xsrinv srstb srst vdd vss sg13g2_inv_1
* outputs: a transmission gate, since they swing about vcm
xsrn vsp srst vsn vss sg13_lv_nmos w=0.5u l=0.3u
xsrp vsp srstb vsn vdd sg13_lv_pmos w=0.5u l=0.3u
* The inputs' common mode is set by the strings alone, over seconds (TOhm against Cint); until
* then the pair may sit off and hold its outputs low through Cint (signoff/pending, dc_servo). Ties
* of the pair's gates during reset were tried: to the channel's outputs they shorted those through
* the input chopper in the held benches and the calibration's integration; to the servo's own
* outputs the held operating point did not converge at typ and slow_cold; to vcm they loaded vcm
* and the start-up at slow_cold took 398 us against 200 (docs/notes/dc-servo.md).
* the input chopper's phases, both high while srst is high
xsor1 c1s c1 srst vdd vss sg13g2_or2_1
xsor2 c2s c2 srst vdd vss sg13g2_or2_1

* nmos line, 25 nA: a quarter of the 1u/4u unit on itail (100 nA) into a 2u/8u diode
xpnb nb itail vdd vdd sg13_lv_pmos w=1u l=16u
xnnb nb nb vss vss sg13_lv_nmos w=2u l=8u

* tail, four units of the diode: 100 nA, 50 nA a side; the devices after the output chopper refer
* their noise to the input by the pair's gm, and with 50 nA the servo gave 0.90 uVrms at typ,
* with 100 nA 0.80 (servo bench)
xntail1 tail nb vss vss sg13_lv_nmos w=2u l=8u
xntail2 tail nb vss vss sg13_lv_nmos w=2u l=8u
xntail3 tail nb vss vss sg13_lv_nmos w=2u l=8u
xntail4 tail nb vss vss sg13_lv_nmos w=2u l=8u

* input chopper between the inputs and the pair's gates, straight in phase 1
* nmos alone, 0.15u/0.13u: the inputs sit at vdd/2, where an nmos with its gate at vdd conducts at
* every corner, and a pmos switch's junction to its well at vdd leaks into the TOhm inputs (with the
* chopper cell's transmission gates the servo gave 1.45 uVrms at fast_hot, with these 1.21)
* their leakage into the inputs stays at baseband; the bench counts them as unchopped
xcha1 gp c1s gap vss sg13_lv_nmos w=0.15u l=0.13u
xcha2 gn c1s gan vss sg13_lv_nmos w=0.15u l=0.13u
xcha3 gp c2s gan vss sg13_lv_nmos w=0.15u l=0.13u
xcha4 gn c2s gap vss sg13_lv_nmos w=0.15u l=0.13u
* input pair, nmos 2u/2u: chopped, so sized for its noise around 2.048 kHz; small, because its gate
* current flows through the TOhm strings (the inputs sit tens of mV under the outputs)
xnin1 dp gap tail vss sg13_lv_nmos w=2u l=2u
xnin2 dn gan tail vss sg13_lv_nmos w=2u l=2u
* output chopper between the pair's drains and the mirror diodes, the low-impedance nodes
xchd dp dn ap an c1 c1b c2 c2b vdd vss chopper

* pmos diodes and their 1:1 mirrors to the outputs, 2u/64u: their flicker stays at baseband;
* a long device works at a low gm/ID, and 2u/16u gave 0.67 uVrms each at the channel input (25 nA)
xpdp ap ap vdd vdd sg13_lv_pmos w=2u l=64u
xpdn an an vdd vdd sg13_lv_pmos w=2u l=64u
* ap carries the current of the gp side in phase 1 and drives vsp: gp up, vsp up, vsn down
xpop vsp ap vdd vdd sg13_lv_pmos w=2u l=64u
xpon vsn an vdd vdd sg13_lv_pmos w=2u l=64u

* output sinks on the cmfb line, 2u/64u for flicker as the mirrors; they leave the outputs about
* 0.2 V to vss, so they swing well beyond the +-0.16 V that 30 mV of electrode offset asks
xnsp vsp cmn vss vss sg13_lv_nmos w=2u l=64u
xnsn vsn cmn vss vss sg13_lv_nmos w=2u l=64u

* cmfb: each output against vcm in a pair of its own, the output sides' currents summed
* 25 nA a pair, one unit each
xncta cta nb vss vss sg13_lv_nmos w=2u l=8u
xnctb ctb nb vss vss sg13_lv_nmos w=2u l=8u
* 1u/4u: the pairs carry only the common mode; vcm is the output reference, the middle of the
* sinks' floor and the mirrors' ceiling at every corner
xnca1 cmo vsp cta vss sg13_lv_nmos w=1u l=4u
xnca2 cmr vcm cta vss sg13_lv_nmos w=1u l=4u
xncb1 cmo vsn ctb vss sg13_lv_nmos w=1u l=4u
xncb2 cmr vcm ctb vss sg13_lv_nmos w=1u l=4u
* the summed output sides into a diode, mirrored into the sinks' diode: outputs high, sinks pull more
xpcmo cmo cmo vdd vdd sg13_lv_pmos w=2u l=16u
xpcmr cmr cmr vdd vdd sg13_lv_pmos w=2u l=16u
* two units: the summed half tails (25 nA) doubled
xpcmm1 cmn cmo vdd vdd sg13_lv_pmos w=2u l=16u
xpcmm2 cmn cmo vdd vdd sg13_lv_pmos w=2u l=16u
* the sinks' diode, the sinks' size: 50 nA in each sink at balance, the mirrors' current
xncmd cmn cmn vss vss sg13_lv_nmos w=2u l=64u
.ends servo
