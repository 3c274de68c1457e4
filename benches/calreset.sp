* zanchop clkgen: a short reset during run must force the choppers into phase 1 at once
* cal pulses of 60 us start at 5, 30, 45, 55, 80 and 95% of the clkch period; two of them
* span a clkch edge.

vsup vdd 0 {vdd}
vmid mid 0 {0.4*vdd}

* chopper clock 2.048 kHz and run enable through 1 kOhm, 10 ns edges
vclk clksrc 0 pulse(0 {vdd} 10u 10n 10n 244.13u 488.28u)
rclk clksrc clkch 1k
ven ensrc 0 {vdd}
ren ensrc chop_en 1k

* cal as the FSM raises it when rst_n falls during run
vcal calsrc 0 pwl(0 0 522.69u 0 522.70u {vdd} 582.69u {vdd} 582.70u 0 1133.04u 0 1133.05u {vdd}
+ 1193.04u {vdd} 1193.05u 0 1694.57u 0 1694.58u {vdd} 1754.57u {vdd} 1754.58u 0 2231.67u 0
+ 2231.68u {vdd} 2291.67u {vdd} 2291.68u 0 2842.02u 0 2842.03u {vdd} 2902.02u {vdd} 2902.03u 0
+ 3403.55u 0 3403.56u {vdd} 3463.55u {vdd} 3463.56u 0)
rcal calsrc cal 1k

xdut clkch chop_en cal ci1 ci1b ci2 ci2b co1 co1b co2 co2b cf1 cf1b cf2 cf2b vdd 0 clkgen

* loads: CHin and CHout switches are twice the chopper cell's, CHfb straight and CHpf crossed
xlci1 mid mid ci1ya ci1yb ci1 ci1b ci2 ci2b vdd 0 chopper
xlci2 mid mid ci2ya ci2yb ci1 ci1b ci2 ci2b vdd 0 chopper
xlco1 mid mid co1ya co1yb co1 co1b co2 co2b vdd 0 chopper
xlco2 mid mid co2ya co2yb co1 co1b co2 co2b vdd 0 chopper
xlfb mid mid fbya fbyb cf1 cf1b cf2 cf2b vdd 0 chopper
xlpf mid mid pfya pfyb cf2 cf2b cf1 cf1b vdd 0 chopper

* ngspice's default trtol: at the project's 10 the transient stalled on clkch at slow_cold
.option trtol=7

.control
save v(cal) v(clkch) v(ci1) v(ci1b) v(ci2) v(ci2b) v(co1) v(co1b) v(co2) v(co2b) v(cf1) v(cf1b) v(cf2) v(cf2b)
tran 20n 3.92m 0 1u uic
write calreset.raw v(cal) v(clkch) v(ci1) v(ci1b) v(ci2) v(ci2b) v(co1) v(co1b) v(co2) v(co2b) v(cf1) v(cf1b) v(cf2) v(cf2b)
.endc
.end
