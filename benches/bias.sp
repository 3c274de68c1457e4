* zanchop bias: vcm and the supply current at the operating point, and how fast vcm comes up
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 dc {vdd} pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the reference: 100 nA from a source with 100 MOhm of output resistance, brought up with the
* supply; an ideal current source would lift iref above vdd in the ramp, and its node stalled
* the transient at chopper edges
vref refsrc 0 dc 10 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p
xdut iref vcm itail pcas prg vdd 0 bias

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
