* zanchop bias: vcm and the supply current at the operating point, and how fast vcm comes up
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* the reference current comes up with the supply: an ideal 100 nA into an unpowered chip
* would lift iref above vdd
iref vdd iref dc 100n pwl(0 0 10u 100n)
xdut iref vcm itail pcas ifold vdd 0 bias

* the loads vcm sees in reset: its 2.4 pF capacitor and the body electrode
xcvcm vcm 0 cap_cmim w=28.2u l=28.2u

.control
op
let vcm_op_v = v(vcm)
let vcm_ratio = v(vcm) / v(vdd)
let idd_na = -vsup#branch * 1e9
print vcm_op_v vcm_ratio idd_na
let target = vcm_op_v - 0.02
set target = "$&target"
tran 0.2u 400u 0 1u uic
meas tran vcm_end find v(vcm) at=400u
meas tran vcm_settle when v(vcm)=$target rise=1
let vcm_settle_us = vcm_settle * 1e6
print vcm_end vcm_settle_us
.endc
.end
