* chopper: four transmission gates

.subckt chopper a b ya yb c1 c1b c2 c2b vdd vss

* straight path, phase 1
* W=0.5u L=0.13u: near-minimum channel charge, 100 fF loads settle in ns
XNstraightA a c1 ya vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* same size as the NMOS: opposite channel charges cancel
XPstraightA a c1b ya vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* mirror of the a-ya gate
XNstraightB b c1 yb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* mirror of the a-ya gate
XPstraightB b c1b yb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* crossed path, phase 2
* same gate as the straight path: equal injection in both phases
XNcrossA a c2 yb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* same size as the NMOS: opposite channel charges cancel
XPcrossA a c2b yb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* mirror of the a-yb gate
XNcrossB b c2 ya vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* mirror of the a-yb gate
XPcrossB b c2b ya vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

.ends chopper
