* mos-bipolar pseudo-resistor
.subckt pseudores a b vdd vss

* four elements, each a pmos with gate, drain and well tied, in two back-to-back pairs
* min width, long L: least channel current at zero bias; R >= 1 TOhm at typ (see the design notes for fast_hot)
xp1 m1 m1 a m1 sg13_lv_pmos w=0.15u l=10u
xp2 m1 m1 m2 m1 sg13_lv_pmos w=0.15u l=10u
xp3 m3 m3 m2 m3 sg13_lv_pmos w=0.15u l=10u
xp4 m3 m3 b m3 sg13_lv_pmos w=0.15u l=10u
.ends pseudores
