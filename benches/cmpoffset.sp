* zanchop comparator threshold: decisions on a fine differential ramp at the outputs' common mode
* (python3 -m zanchop.model runs this deck for the model's comparator threshold; no row reads it)
* The ramp crosses -1.5 to +1.5 mV over 30 strobes of 1 us, 0.1 mV a strobe. The time step is held at
* 100 ps: the latch regenerates in about a nanosecond (as in the comparator bench).

vsup vdd 0 {vdd}
* the core's output common mode, vdd/2
vcm cm 0 {0.5*vdd}

* differential ramp about the common mode, through the channel's output resistance and CL
vramp ramp 0 pwl(0 -1.5m 30u 1.5m)
ep inp_s cm ramp 0 0.5
en inn_s cm ramp 0 -0.5
rinp inp_s inp 10k
rinn inn_s inn 10k
cinp inp 0 21.5p
cinn inn 0 21.5p

* strobe 1 us period, high for 0.5 us, 20 ns edges through 1 kOhm
vstr strsrc 0 pulse(0 {vdd} 0.2u 20n 20n 0.48u 1u)
rstr strsrc strobe 1k

xdut inp inn strobe q vdd 0 comparator
xload qb q vdd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(strobe) v(q)
tran 1n 30.2u 0 100p uic
write comparator.raw v(inp) v(inn) v(strobe) v(q)
.endc
.end
