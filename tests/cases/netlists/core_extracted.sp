* core, extracted by Magic
.subckt core outp fp fn vgp vgn tail orst pcas vdd vss
X0 yp pcas outp vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=2u pre_layout=0
X1 fp vgp tail tail sg13_lv_pmos w=7.5u l=3u
X2 tail vgp fp tail sg13_lv_pmos w=7.5u l=3u
X3 fp vgp tail tail sg13_lv_pmos w=7.5u l=3u
X4 tail vgp fp tail sg13_lv_pmos w=7.5u l=3u
X5 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X6 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X7 tail vgn fn tail sg13_lv_pmos w=7.5u l=3u
X8 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X9 tail tail tail tail sg13_lv_pmos w=7.5u l=3u
X10 orstb orst vss vss sg13_lv_nmos w=0.74u l=0.13u
X11 orstb orst vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Cw0 fp vss 2.5e-15
Cw1 vgp fn 1e-16
.ends
