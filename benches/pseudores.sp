* zanchop pseudo-resistor: one Rfb element on the bias cell's gate line, chord resistance at
* |V| = 10 and 50 mV, and the vg path's element (Rc) beside it
* The element's vg end sits at vcm, where vg rests; its feedback end is swept about it, and the
* current is read at the vg end: the charge Rfb bleeds from vg.

vsup vdd 0 {vdd}
iref vdd iref 100n
xbias iref vcm itail pcas prg vdd 0 bias

* a copy of vcm drives the elements' vg ends, so that their currents do not load the bias cell
evg vgx 0 vcm 0 1

* Rfb: feedback end a swept, vg end b (the well's end) through the meter vmfb
vmfb vgx vgend 0
va fbend vgx 0
xrfb fbend vgend prg vdd 0 pseudores

* Rc: vg end swept through the meter vmc, vcm end at the copy
vc ac vgx 0
xrc ac vgx prg vdd 0 pseudores l=1u nf=10

* the bias cell's nodes where Newton starts; no transient fallback (optran below)
.nodeset v(vcm)={0.4*vdd} v(prg)={0.4*vdd-0.05} v(xbias.re)=0.25 v(xbias.rd)=0.15

.control
optran 1 1 1 0 0 0
op
let prg_v = v(prg)
let vcm_v = v(vcm)
let vsg_prg_mv = (v(vcm) - v(prg)) * 1000
print prg_v vcm_v vsg_prg_mv

dc va -60m 60m 1m
* resistance as the chord V / I at each bias: the charge Rfb bleeds sees the whole voltage
let i = -vmfb#branch
meas dc i_p10 find i at=10m
meas dc i_m10 find i at=-10m
meas dc i_p50 find i at=50m
meas dc i_m50 find i at=-50m
let r10_gohm = 0.01 / (0.5 * (i_p10 - i_m10)) / 1e9
let r50_gohm = 0.05 / (0.5 * (i_p50 - i_m50)) / 1e9
let rmin_gohm = min(r10_gohm, r50_gohm)
print r10_gohm r50_gohm rmin_gohm

* Rc at zero volts, and the vg excursion its current-voltage curve gives for 20 pA of gate current
dc vc -1m 60m 0.5m
let ic = -vc#branch
meas dc ic_p1 find ic at=1m
meas dc ic_m1 find ic at=-1m
let rc_gohm = 2m / (ic_p1 - ic_m1) / 1e9
meas dc vc_20p find v(ac) when ic=20p
let rc_20pa_mv = (vc_20p - op1.vcm_v) * 1000
let rfb_rc = dc1.r10_gohm / rc_gohm
print rc_gohm rc_20pa_mv rfb_rc
.endc
.end
