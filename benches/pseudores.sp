* zanchop pseudo-resistor: small-signal resistance at |V| = 10 and 50 mV across one Rfb
* One element sits between the feedback node and vg; vg rests near vcm, 0.4 vdd.
.param vrest={0.4*vdd}

vsup vdd 0 {vdd}
vb b 0 {vrest}
va a b 0
xdut a b vdd 0 pseudores

.control
dc va -60m 60m 1m
* resistance as the chord V / I at each bias: the charge Rfb bleeds sees the whole voltage
let i = -va#branch
meas dc i_p10 find i at=10m
meas dc i_m10 find i at=-10m
meas dc i_p50 find i at=50m
meas dc i_m50 find i at=-50m
let r10_gohm = 0.01 / (0.5 * (i_p10 - i_m10)) / 1e9
let r50_gohm = 0.05 / (0.5 * (i_p50 - i_m50)) / 1e9
let rmin_gohm = min(r10_gohm, r50_gohm)
print r10_gohm r50_gohm rmin_gohm
.endc
.end
