* zanchop bias
.subckt bias iref vcm itail pcas ifold vdd vss

* reference diode, 100 nA from the bench
xnref iref iref vss vss sg13_lv_nmos w=1u l=4u
* long L: matching and output resistance of every mirror below

* pmos gate line
xnmir itail iref vss vss sg13_lv_nmos w=1u l=4u
xpdio itail itail vdd vdd sg13_lv_pmos w=1u l=4u
* the pmos unit: 1u/4u at 100 nA, copied by the tail, loads, trim and cmfb

* nmos sink line
xpsnk ifold itail vdd vdd sg13_lv_pmos w=1u l=4u
xnsnk ifold ifold vss vss sg13_lv_nmos w=2u l=8u

* pmos cascode gate
xnpc pcas iref vss vss sg13_lv_nmos w=1u l=4u
xppc pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=8u
* narrow long diode: its VSG exceeds the cascode's by the load's saturation margin

* mid-rail reference: five equal diodes, each in its own well, so vcm = 0.4 vdd
* 8u/0.5u: at slow_cold each diode sees only 0.22 V, deep in weak inversion, and a 1u/2u stack took
* over 400 us to charge vcm; this one settles in about 100 us there, at about 40 nA more at typ
xpv1 t1 t1 vdd vdd sg13_lv_pmos w=8u l=0.5u
xpv2 t2 t2 t1 t1 sg13_lv_pmos w=8u l=0.5u
xpv3 vcm vcm t2 t2 sg13_lv_pmos w=8u l=0.5u
xpv4 t4 t4 vcm vcm sg13_lv_pmos w=8u l=0.5u
xpv5 vss vss t4 t4 sg13_lv_pmos w=8u l=0.5u
* bias-line decoupling: every chopper edge kicks the gate lines through the mirrors' gate-drain
* capacitance; 1 pF a line (25.8 um square MIM) keeps them still, and with 1 pF of pad alone the
* reference line stopped long transients at clock edges ('Timestep too small' at iref)
xdref iref vss cap_cmim w=25.8u l=25.8u
xdtail vdd itail cap_cmim w=25.8u l=25.8u
xdfold ifold vss cap_cmim w=25.8u l=25.8u
xdpcas vdd pcas cap_cmim w=25.8u l=25.8u
.ends bias
