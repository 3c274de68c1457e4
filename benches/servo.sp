* zanchop dc servo alone: integrator response and noise, CHhp held
.include cells/servo.sp
.include cells/chopper.sp
.include cells/pseudores.sp
.include cells/bias.sp

* supply, bias line and references
vsup vdd 0 {vdd}
vcm vcm 0 {0.4*vdd}
* an nmos sink line for the servo's tail and references: a 2u/8u diode at 100 nA of the bench's
* (the bias cell has no nmos line of its own; the servo is not wired into the channel yet)
xndio ibias ibias 0 0 sg13_lv_nmos w=2u l=8u
isink vdd ibias 100n

* the elements' gate line from the bias cell's replica, on the bench's 100 nA reference
* on a supply of its own, so that vsup's current is the servo's and its sink line's
vsupb vddb 0 {vdd}
iref vddb iref 100n
xbias iref vcm itail pcas prg vddb 0 bias

* the channel's outputs about vcm: vod from the ac source, and at DC only the channel's answer
* -(Chp/Cfb) vsd through a bench low-pass of 1e12 s, so the integrator has an operating point
* while every frequency of the sweep sees the loop open
esense sense 0 vsp vsn 1
rlow sense slow 1e9
clow slow 0 1000
vod drive 0 dc 0 ac 1
eod od 0 vol='v(drive) - 10 * v(slow)'
eop outp 0 vol='v(vcm) + 0.5 * v(od)'
eon outn 0 vol='v(vcm) - 0.5 * v(od)'

* running: integrator out of reset
rsrst srst 0 1k

xdut outp outn vsp vsn srst ibias vcm prg vdd 0 servo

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

.nodeset v(vsp)={vdd-0.35} v(vsn)={vdd-0.35} v(xdut.gp)={0.4*vdd} v(xdut.gn)={0.4*vdd}
* the bias cell's nodes, as in the pseudores bench
.nodeset v(prg)={0.4*vdd-0.05} v(xbias.re)=0.25 v(xbias.rd)=0.15
.options itl1=30000 reltol=1e-3

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0

* output noise of vsd against the vod source: the servo's own devices
noise v(vsp,vsn) vod dec 20 0.1 1k
setplot noise1
write servo_noise.raw onoise_spectrum

* operating point; the supply current less the bench's 100 nA into the sink line
save v(vcm) v(outp) v(outn) v(vsp) v(vsn) v(xdut.gp) v(xdut.gn) i(vsup)
op
let isupply_na = -i(vsup) * 1e9 - 100
write servo_op.raw v(outp) v(outn) v(vsp) v(vsn) v(xdut.gp) v(xdut.gn) isupply_na

* integrator response, vsd over vod
ac dec 20 1m 10k
write servo_ac.raw v(outp) v(outn) v(vsp) v(vsn)
.endc
.end
