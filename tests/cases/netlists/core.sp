* core
.subckt core outp fp fn vgp vgn tail orst pcas vdd vss
xpcasp outp pcas yp vdd sg13_lv_pmos w=8u l=2u
xpin1 fp vgp tail tail sg13_lv_pmos w=30u l=3u ng=4
xpin2 fn vgn tail tail sg13_lv_pmos w=30u l=3u ng=4
xorinv orstb orst vdd vss sg13g2_inv_1
.ends core
