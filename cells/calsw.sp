* calsw: calibration and output reset switches

.subckt calsw cal orst cip cin vgp vgn outp outn vcm vdd vss

* switch complements
Xcalinv calb cal vdd vss sg13g2_inv_1
Xorstinv orstb orst vdd vss sg13g2_inv_1

* input nodes to vcm
* W=0.5u L=0.3u: near 10 kOhm settles tens of pF in us, off leakage scales with W
XNcip cip cal vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XPcip cip calb vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
XNcin cin cal vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XPcin cin calb vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1

* TOhm gate nodes to vcm
* NMOS only: an off PMOS adds drain-well junction and gate-drain tunnel current
* W=0.15u: off leakage is gate-drain overlap tunnelling, it scales with W and not with L
* L=0.3u: lowest on resistance at vcm, the halo raises Vt at L=0.13u
XNvgp vgp cal vcm vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1
XNvgn vgn cal vcm vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1

* output short
* L=0.3u: the halo Vt of L=0.13u gives 80 kOhm at ss 1.08 V 0 C, this gives 15 kOhm
* W=1u: 43 pF clears in well under the 30 us cycle
XNorst outp orst outn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XPorst outp orstb outn vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1

.ends calsw
