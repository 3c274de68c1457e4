* zanchop input noise with the choppers held
.include cells/zanchop.sp

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 100n

* mode lines held still: clkch high gives phase 1 = !en | clkch = 1 whatever the enable flip-flop
* holds (it is bistable at DC), so every chopper sits in phase 1 by construction, as in the running
* channel's phase-1 half; chop_en and cal low; code at mid scale
rclk clkch vdd 1k
rcal cal 0 1k
rorst orst 0 1k
* servo held in reset: with CHhp held, Chp closes no DC loop and its integrator would rail
rsrst srst vdd 1k
ren chop_en 0 1k
rstrobe strobe 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* electrodes, 10 kOhm each, body to vcm; differential source as the noise input
* Noiseless for the amplifier's own figure; the second run turns them on, the third off again.
rbody vcm body 10k noisy=0
vsign sign body 0
vsig sigp sign dc 0 ac 1
relp sigp inp 10k noisy=0
reln sign inn 10k noisy=0

xdut inp inn outp outn vcm iref clkch cal orst srst chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

* operating point: latches and the phase generator's loops set to their held state
.nodeset v(xdut.xclk.xensync.net5)=0 v(xdut.xclk.xensync.net2)={vdd}
.nodeset v(xdut.xclk.gap1)={vdd} v(xdut.xclk.gap2)=0 v(xdut.xclk.gapslow1)=0 v(xdut.xclk.gapslow2)={vdd}
.nodeset v(xdut.xclk.lap1)={vdd} v(xdut.xclk.lap2)=0 v(xdut.xclk.lapslow1)=0 v(xdut.xclk.lapslow2)={vdd}
.nodeset v(cmp)=0 v(xdut.xcmp.qb)={vdd}
.nodeset v(vcm)={0.4*vdd} v(outp)={0.5*vdd} v(outn)={0.5*vdd} v(xdut.vgp)={0.4*vdd} v(xdut.vgn)={0.4*vdd}
.nodeset v(xdut.cip)={0.4*vdd} v(xdut.cin)={0.4*vdd}
* the servo, in reset: its outputs at its reference vcm and its inputs tied to them; prg at the
* replica's value at the three corners' supplies (as in the servo bench)
.nodeset v(xdut.vsp)={0.4*vdd} v(xdut.vsn)={0.4*vdd} v(xdut.xservo.gp)={0.4*vdd} v(xdut.xservo.gn)={0.4*vdd}
.nodeset v(xdut.prg)={0.4*vdd-0.067+1.167*(vdd-1.2)+1.875*(vdd-1.2)*(vdd-1.2)}
* The held amplifier's DC loop runs through TOhm pseudo-resistors: direct Newton overshoots the
* fold nodes into NaN and never converges, so the op goes straight to gmin stepping (optran
* below), whose steps near the servo strings' 1e-13 S need itl2=200
.options itl2=200
* operating points converge at ngspice's default reltol of 1e-3; the project's 1e-4, there for the
* long transients, left them without a converged point
.options reltol=1e-3

.control
* no direct Newton attempt (first 0); stop on a failed operating point rather than fall back to
* a transient one
optran 0 1 1 0 0 0
save v(vdd) v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn)
+ v(xdut.ci1) v(xdut.ci2) v(xdut.co1) v(xdut.co2) v(xdut.cf1) v(xdut.cf2) v(cmp)

* operating point and the gate currents, of which the post sums the input pair's
* The kit's PMOS reports ige with the NMOS sign: positive leaves the gate into vg.
* The extracted core numbers its devices and draws the pair finger by finger, so every MOS's ige is
* written, one device a block with its full name (altshow), and the post finds the pair's devices
* in the simulated netlist.
* v(vdd), saved first, is the plot's scale, and write puts it first on its own.
op
set altshow
show n : ige > noise_ige.txt
write noise_op.raw v(vcm) v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.ci1) v(xdut.ci2) v(xdut.co1) v(xdut.co2) v(xdut.cf1) v(xdut.cf2) v(cmp)

* amplifier alone, 0.5 Hz steps across 2048 -+ 300 Hz; noise saves nothing while a save list stands
delete all
noise v(outn,outp) vsig lin 1201 1748 2348
setplot noise1
write noise_amp.raw inoise_spectrum onoise_spectrum

* with the electrodes' thermal noise
alter rbody noisy=1
alter relp noisy=1
alter reln noisy=1
noise v(outn,outp) vsig lin 1201 1748 2348
setplot noise3
write noise_source.raw inoise_spectrum onoise_spectrum

* amplifier alone at baseband, 0.5 to 300 Hz, every device's contribution: the devices after the
* last chopper keep their noise there while the choppers run; the summary count of 1 keeps every
* device's contribution at every point
alter rbody noisy=0
alter relp noisy=0
alter reln noisy=0
noise v(outn,outp) vsig dec 20 0.5 400 1
setplot noise5
write noise_baseband.raw all
.endc
.end
