* a top cell
.subckt zanchop inp inn outp outn vcm iref t4 t3 t2 t1 t0 vdd vss
* bias
xbias iref vcm itail pcas ifold vdd vss bias
xcvcm vcm vss cap_cmim w=28.2u l=28.2u
* core
xcore inp inn outp outn fp fn
+ itail vcm vdd vss core
xtrim fp fn t4 t3 t2 t1 t0 itail vdd vss trimdac
xclk clkch vdd vss clkgen
.ends zanchop
