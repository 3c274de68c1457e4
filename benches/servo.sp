* zanchop dc servo alone: integrator response and noise, CHhp and the servo's own choppers held
.include cells/servo.sp
.include cells/chopper.sp
.include cells/pseudores.sp
.include cells/bias.sp

* supply, bias line and references
vsup vdd 0 {vdd}
vcm vcm 0 {0.4*vdd}
* the elements' gate line from the bias cell's replica, on the bench's 100 nA reference
* on a supply of its own, so that vsup's current is the servo's
vsupb vddb 0 {vdd}
iref vddb iref 100n
xbias iref vcm itail pcas prg vddb 0 bias

* the channel's outputs about vdd/2, the core's output common mode: vod from the ac source, and at
* DC only the channel's answer -(Chp/Cfb) vsd through a bench low-pass of 1e12 s, so the integrator has an operating point
* while every frequency of the sweep sees the loop open
esense sense 0 vsp vsn 1
rlow sense slow 1e9
clow slow 0 1000
vod drive 0 dc 0 ac 1
eod od 0 vol='v(drive) - 10 * v(slow)'
eop outp 0 vol='0.5 * v(vdd) + 0.5 * v(od)'
eon outn 0 vol='0.5 * v(vdd) - 0.5 * v(od)'

* running: integrator out of reset
rsrst srst 0 1k

* the servo's choppers held in phase 1 (c1 high, c2 low)
xdut outp outn vsp vsn srst itail vcm prg vdd 0 0 vdd vdd 0 servo

* load: CHhp held in phase 1 and Chp, 10 Cfb units a side, onto the amplifier's inputs at vcm
xchhp vsp vsn hpp hpn vdd 0 0 vdd vdd 0 chopper
xchpp1 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp2 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp3 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp4 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp5 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp6 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp7 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp8 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp9 vgp hpp cap_cmim w=7.913u l=7.913u
xchpp10 vgp hpp cap_cmim w=7.913u l=7.913u
xchpn1 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn2 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn3 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn4 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn5 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn6 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn7 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn8 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn9 vgn hpn cap_cmim w=7.913u l=7.913u
xchpn10 vgn hpn cap_cmim w=7.913u l=7.913u
vgp vgp vcm 0
vgn vgn vcm 0

.nodeset v(vsp)={0.4*vdd} v(vsn)={0.4*vdd} v(xdut.gp)={0.5*vdd} v(xdut.gn)={0.5*vdd}
* prg where Newton starts: the replica's value at the three corners' supplies (vcm less 0.180 V at
* 1.08 V, less 0.067 V at 1.2 V, plus 0.102 V at 1.32 V) as a curve in vdd. Without it, or with
* vcm less 0.05 V, no operating point converged at slow_cold with the TOhm strings on prg; with
* prg from an ideal source at the replica's value it converged at every corner.
.nodeset v(prg)={0.4*vdd-0.067+1.167*(vdd-1.2)+1.875*(vdd-1.2)*(vdd-1.2)}
.options itl1=30000 reltol=1e-3

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

* output noise of vsd against the vod source, every device's contribution at every point (summary
* count 1): the chopped devices count at 2.048 kHz, the others at baseband (zanchop/post.py)
noise v(vsp,vsn) vod dec 20 0.1 3k 1
setplot noise1
write servo_noise.raw all

* operating point and the servo's supply current
save v(vcm) v(outp) v(outn) v(vsp) v(vsn) v(xdut.gp) v(xdut.gn) i(vsup)
op
let isupply_na = -i(vsup) * 1e9
write servo_op.raw v(outp) v(outn) v(vsp) v(vsn) v(xdut.gp) v(xdut.gn) isupply_na

* integrator response, vsd over vod
ac dec 20 1m 10k
write servo_ac.raw v(outp) v(outn) v(vsp) v(vsn)
.endc
.end
