* zanchop channel
.subckt zanchop inp inn outp outn vcm iref clkch cal orst srst chop_en strobe t4 t3 t2 t1 t0 cmp vdd vss

* bias and vcm
xbias iref vcm itail pcas prg vdd vss bias
xcvcm vcm vss cap_cmim w=28.2u l=28.2u
* 1.2 pF on vcm: holds it against the charge the chopped inputs return through the body electrode,
* small enough that the diode stack charges it within the start-up time at slow_cold

* amplifier core with CHin and CHout
xcore inp inn cip cin vgp vgn outp outn fp fn ci1 ci1b ci2 ci2b co1 co1b co2 co2b orst
+ itail pcas vdd vss core

* trim dac at the fold nodes
xtrim fp fn t4 t3 t2 t1 t0 itail vdd vss trimdac

* chopper clocks
xclk clkch chop_en cal ci1 ci1b ci2 ci2b co1 co1b co2 co2b cf1 cf1b cf2 cf2b vdd vss clkgen

* input capacitors, 9.80 pF, bottom plate on the driven side
* 103 units' worth of the 95.2 fF feedback unit: 0.26 dB above the nominal 100 covers this core's
* loop-gain, bandwidth and chopper losses (about 0.15 to 0.25 dB over the corners) and centres the
* gain near 40.1 dB at typ (docs/notes/gain-losses.md); one square device of the same value
xcinp vgp cip cap_cmim w=80.79u l=80.79u
xcinn vgn cin cap_cmim w=80.79u l=80.79u

* feedback: CHfb straight in phase 1, Cfb one 95.2 fF unit (7.913 um square, its perimeter term included), Rfb across it
xchfb outp outn fbp fbn cf1 cf1b cf2 cf2b vdd vss chopper
xcfbp vgp fbp cap_cmim w=7.913u l=7.913u
xcfbn vgn fbn cap_cmim w=7.913u l=7.913u
* one element a side, 0.15u/280u on prg (cells/pseudores.sp), its well on vg: with the well on the
* feedback node, which CHfb moves by the output at every edge, the zin deck stopped with 'Timestep
* too small' at 7.87 ms (typ); with the well on vg, or ideal resistors, it ran through
xrfbp fbp vgp prg vdd vss pseudores
xrfbn fbn vgn prg vdd vss pseudores

* vg common-mode path, Rc: each vg to vcm through the same element, 10 fingers of 0.15u/1u, well on vcm
* 20 pA of gate current leaves vg 15 to 20 mV over vcm (pseudores bench, three corners); Rc about
* 1.1 to 1.4 GOhm at zero volts, Rfb / Rc 1400 to 2600 over the corners (the element's length scaling)
xrcp vgp vcm prg vdd vss pseudores l=1u nf=10
xrcn vgn vcm prg vdd vss pseudores l=1u nf=10

* boost: CHpf crossed in phase 1, so each Cin side is driven by the output that moves with its input
xchpf outp outn pfp pfn cf2 cf2b cf1 cf1b vdd vss chopper
* Cpf = Cfb, the same unit: k0 = Cpf G / Cin_eff near 0.95 and always below 1
xcpfp cip pfp cap_cmim w=7.913u l=7.913u
xcpfn cin pfn cap_cmim w=7.913u l=7.913u

* load, 43 pF as two antiparallel halves: each output sees one bottom plate
xclp outp outn cap_cmim w=119.67u l=119.67u
xcln outn outp cap_cmim w=119.67u l=119.67u

* dc servo: integrates the outputs at baseband and returns vsp - vsn through CHhp and Chp onto
* vg, so that Chp vsd cancels Cin times an electrode's DC offset (the running channel's high-pass
* corner); reset while srst is high, which the channel's user drives with cal and held benches tie high
* its choppers run on CHout's phases
xservo outp outn vsp vsn srst itail vcm prg co1 co1b co2 co2b vdd vss servo
* CHhp straight in phase 1, as CHfb: Chp vsd adds to Cfb vod
xchhp vsp vsn hpp hpn cf1 cf1b cf2 cf2b vdd vss chopper
* Chp, 10 feedback units a side: +-0.16 V a side of servo swing covers +-30 mV between the electrodes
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

* calibration switches
xcal cal orst cip cin vgp vgn outp outn vcm vdd vss calsw

* comparator on the outputs
xcmp outp outn strobe cmp vdd vss comparator

* estimated plate and wire loads
* The core is simulated drawn and extracted, with its own wiring's capacitance; none of these nets
* lies wholly inside it. cip, cin, vgp, vgn, outp and outn leave the core for Cin, Cfb, Cpf, CL, the
* feedback choppers, the calibration switches and the comparator, and fbp, fbn, pfp, pfn never enter
* it, so these loads, the plates of those capacitors and the runs between the blocks, all stay.
xwcip cip vss cparasitic c=60f
xwcin cin vss cparasitic c=60f
xwvgp vgp vss cparasitic c=20f
xwvgn vgn vss cparasitic c=20f
xwfbp fbp vss cparasitic c=5f
xwfbn fbn vss cparasitic c=5f
xwpfp pfp vss cparasitic c=5f
xwpfn pfn vss cparasitic c=5f
xwhpp hpp vss cparasitic c=10f
xwhpn hpn vss cparasitic c=10f
xwoutp outp vss cparasitic c=150f
xwoutn outn vss cparasitic c=150f
.ends zanchop
