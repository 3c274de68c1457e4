* clkgen: chopper phase generator

.subckt clkgen clkch chop_en cal ci1 ci1b ci2 ci2b co1 co1b co2 co2b cf1 cf1b cf2 cf2b vdd vss

* enable synchroniser, cleared at once by cal
Xcalinv calb cal vdd vss sg13g2_inv_1
Xensync en enb clkch chop_en calb vdd vss sg13g2_dfrbp_1

* phase1 = !en | clkch, phase2 its complement
Xclkinv clkchb clkch vdd vss sg13g2_inv_1
Xphase1 phase1 en clkchb vdd vss sg13g2_nand2_1
Xphase2 phase2 phase1 vdd vss sg13g2_inv_1

* break-before-make core for cf and ci
Xgapnor1 gap1 phase2 gapdly2 vdd vss sg13g2_nor2_1
Xgapnor2 gap2 phase1 gapdly1 vdd vss sg13g2_nor2_1

* gap delay 1: slow rise on gapslow1 delays the fall of gapdly1
* W=0.15u L=4u: weak pull-up sets the 10 to 20 ns gap
XPgap1 gapslow1 gap1 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1
* strong pull-down: fast release when gap1 rises
XNgap1 gapslow1 gap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* MIM load: small spread over corners
XCgap1 gapslow1 vss cap_cmim w=6u l=6u
Xgapbuf1 gapdly1 gapslow1 vdd vss sg13g2_inv_1

* gap delay 2, same as delay 1
* W=0.15u L=4u: weak pull-up sets the 10 to 20 ns gap
XPgap2 gapslow2 gap2 vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1
* strong pull-down: fast release when gap2 rises
XNgap2 gapslow2 gap2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* MIM load: small spread over corners
XCgap2 gapslow2 vss cap_cmim w=6u l=6u
Xgapbuf2 gapdly2 gapslow2 vdd vss sg13g2_inv_1

* make-before-break core for co
Xlapnand1 lap1 phase2 lapdly2 vdd vss sg13g2_nand2_1
Xlapnand2 lap2 phase1 lapdly1 vdd vss sg13g2_nand2_1

* overlap delay 1: slow fall on lapslow1 delays the rise of lapdly1
* strong pull-up: fast release when lap1 falls
XPlap1 lapslow1 lap1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* W=0.15u L=4u: weak pull-down sets the 10 to 20 ns overlap
XNlap1 lapslow1 lap1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1
* MIM load: small spread over corners
XClap1 lapslow1 vss cap_cmim w=6u l=6u
Xlapbuf1 lapdly1 lapslow1 vdd vss sg13g2_inv_1

* overlap delay 2, same as delay 1
* strong pull-up: fast release when lap2 falls
XPlap2 lapslow2 lap2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* W=0.15u L=4u: weak pull-down sets the 10 to 20 ns overlap
XNlap2 lapslow2 lap2 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1
* MIM load: small spread over corners
XClap2 lapslow2 vss cap_cmim w=6u l=6u
Xlapbuf2 lapdly2 lapslow2 vdd vss sg13g2_inv_1

* cf drivers: complement one stage early, within one gate delay
Xcf1b cf1b gap1 vdd vss sg13g2_inv_2
Xcf1mid cf1mid gap1 vdd vss sg13g2_inv_1
Xcf1 cf1 cf1mid vdd vss sg13g2_inv_2
Xcf2b cf2b gap2 vdd vss sg13g2_inv_2
Xcf2mid cf2mid gap2 vdd vss sg13g2_inv_1
Xcf2 cf2 cf2mid vdd vss sg13g2_inv_2

* ci drivers, held open while cal is high
Xci1nand ci1b gap1 calb vdd vss sg13g2_nand2_1
Xci1 ci1 ci1b vdd vss sg13g2_inv_1
Xci2nand ci2b gap2 calb vdd vss sg13g2_nand2_1
Xci2 ci2 ci2b vdd vss sg13g2_inv_1

* co drivers
Xco1b co1b lap1 vdd vss sg13g2_inv_1
Xco1mid co1mid lap1 vdd vss sg13g2_inv_1
Xco1 co1 co1mid vdd vss sg13g2_inv_1
Xco2b co2b lap2 vdd vss sg13g2_inv_1
Xco2mid co2mid lap2 vdd vss sg13g2_inv_1
Xco2 co2 co2mid vdd vss sg13g2_inv_1

.ends clkgen
