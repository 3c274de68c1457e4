* zanchop band edge with the choppers running
.include cells/zanchop.sp
* every leaf's schematic: signoff replaces those it lists, drawn or not, and keeps the rest
.include cells/core.sp
.include cells/bias.sp
.include cells/trimdac.sp
.include cells/pseudores.sp
.include cells/chopper.sp
.include cells/calsw.sp
.include cells/clkgen.sp
.include cells/comparator.sp
.include cells/servo.sp

* supply, ramped from zero in 10 us: every transient here starts from rest, not from an operating point
* the ramps have a corner every 0.5 us: the time step stays short while the bias turns on
vsup vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd} 3u {0.3*vdd}
+ 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd} 6.5u {0.65*vdd}
+ 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd} 10u {vdd})
* the reference: 100 nA from a source with 100 MOhm of output resistance, brought up with the
* supply; an ideal current source would lift iref above vdd in the ramp, and its node stalled
* the transient at chopper edges
vref refsrc 0 pwl(0 0 10u 10)
rref refsrc iref 97.7meg
* the reference pin's pad and wire
cref iref 0 1p

* chopper clock, 7.5 ns edges through 1 kOhm
* explicit PWL corners (zanchop/clocks.py): ngspice's periodic PULSE source stopped runs with
* 'Timestep too small' at edges after the time crossed a power of two (docs/notes/reference-line-stall.md)
* clock vclk: written by python3 -m zanchop.clocks
vclk clksrc 0 pwl(0 0 6.103515625e-05 0 6.1042606830596924e-05 {vdd} 0.00030517578125 {vdd}
+ 0.00030518323183059692 0 0.00054931640625 0 0.00054932385683059692 {vdd} 0.00079345703125 {vdd}
+ 0.00079346448183059692 0 0.00103759765625 0 0.0010376051068305969 {vdd} 0.00128173828125 {vdd}
+ 0.0012817457318305969 0 0.00152587890625 0 0.0015258863568305969 {vdd} 0.00177001953125 {vdd}
+ 0.0017700269818305969 0 0.00201416015625 0 0.0020141676068305969 {vdd} 0.00225830078125 {vdd}
+ 0.0022583082318305969 0 0.00250244140625 0 0.0025024488568305969 {vdd} 0.00274658203125 {vdd}
+ 0.0027465894818305969 0 0.00299072265625 0 0.0029907301068305969 {vdd} 0.00323486328125 {vdd}
+ 0.0032348707318305969 0 0.00347900390625 0 0.0034790113568305969 {vdd} 0.00372314453125 {vdd}
+ 0.0037231519818305969 0 0.00396728515625 0 0.0039672926068305969 {vdd} 0.00421142578125 {vdd}
+ 0.0042114332318305969 0 0.00445556640625 0 0.0044555738568305969 {vdd} 0.00469970703125 {vdd}
+ 0.0046997144818305969 0 0.00494384765625 0 0.0049438551068305969 {vdd} 0.00518798828125 {vdd}
+ 0.0051879957318305969 0 0.00543212890625 0 0.0054321363568305969 {vdd} 0.00567626953125 {vdd}
+ 0.0056762769818305969 0 0.00592041015625 0 0.0059204176068305969 {vdd} 0.00616455078125 {vdd}
+ 0.0061645582318305969 0 0.00640869140625 0 0.0064086988568305969 {vdd} 0.00665283203125 {vdd}
+ 0.0066528394818305969 0 0.00689697265625 0 0.0068969801068305969 {vdd} 0.00714111328125 {vdd}
+ 0.0071411207318305969 0 0.00738525390625 0 0.0073852613568305969 {vdd} 0.00762939453125 {vdd}
+ 0.0076294019818305969 0 0.00787353515625 0 0.0078735426068305969 {vdd} 0.00811767578125 {vdd}
+ 0.0081176832318305969 0 0.00836181640625 0 0.0083618238568305969 {vdd} 0.00860595703125 {vdd}
+ 0.0086059644818305969 0 0.00885009765625 0 0.0088501051068305969 {vdd} 0.00909423828125 {vdd}
+ 0.0090942457318305969 0 0.00933837890625 0 0.0093383863568305969 {vdd} 0.00958251953125 {vdd}
+ 0.0095825269818305969 0 0.00982666015625 0 0.0098266676068305969 {vdd} 0.01007080078125 {vdd}
+ 0.010070808231830597 0 0.01031494140625 0 0.010314948856830597 {vdd} 0.01055908203125 {vdd}
+ 0.010559089481830597 0 0.01080322265625 0 0.010803230106830597 {vdd} 0.01104736328125 {vdd}
+ 0.011047370731830597 0 0.01129150390625 0 0.011291511356830597 {vdd} 0.01153564453125 {vdd}
+ 0.011535651981830597 0 0.01177978515625 0 0.011779792606830597 {vdd} 0.01202392578125 {vdd}
+ 0.012023933231830597 0 0.01226806640625 0 0.012268073856830597 {vdd} 0.01251220703125 {vdd}
+ 0.012512214481830597 0 0.01275634765625 0 0.012756355106830597 {vdd} 0.01300048828125 {vdd}
+ 0.013000495731830597 0 0.01324462890625 0 0.013244636356830597 {vdd} 0.01348876953125 {vdd}
+ 0.013488776981830597 0 0.01373291015625 0 0.013732917606830597 {vdd} 0.01397705078125 {vdd}
+ 0.013977058231830597 0 0.01422119140625 0 0.014221198856830597 {vdd} 0.01446533203125 {vdd}
+ 0.014465339481830597 0 0.01470947265625 0 0.014709480106830597 {vdd} 0.01495361328125 {vdd}
+ 0.014953620731830597 0 0.01519775390625 0 0.015197761356830597 {vdd} 0.01544189453125 {vdd}
+ 0.015441901981830597 0 0.01568603515625 0 0.015686042606830597 {vdd} 0.01593017578125 {vdd}
+ 0.015930183231830597 0 0.01617431640625 0 0.016174323856830597 {vdd} 0.01641845703125 {vdd}
+ 0.016418464481830597 0 0.01666259765625 0 0.016662605106830597 {vdd} 0.01690673828125 {vdd}
+ 0.016906745731830597 0 0.01715087890625 0 0.017150886356830597 {vdd} 0.01739501953125 {vdd}
+ 0.017395026981830597 0 0.01763916015625 0 0.017639167606830597 {vdd} 0.01788330078125 {vdd}
+ 0.017883308231830597 0 0.01812744140625 0 0.018127448856830597 {vdd} 0.01837158203125 {vdd}
+ 0.018371589481830597 0 0.01861572265625 0 0.018615730106830597 {vdd} 0.01885986328125 {vdd}
+ 0.018859870731830597 0 0.01910400390625 0 0.019104011356830597 {vdd} 0.01934814453125 {vdd}
+ 0.019348151981830597 0 0.01959228515625 0 0.019592292606830597 {vdd} 0.01983642578125 {vdd}
+ 0.019836433231830597 0 0.02008056640625 0 0.020080573856830597 {vdd} 0.02032470703125 {vdd}
+ 0.020324714481830597 0 0.02056884765625 0 0.020568855106830597 {vdd} 0.02081298828125 {vdd}
+ 0.020812995731830597 0 0.02105712890625 0 0.021057136356830597 {vdd} 0.02130126953125 {vdd}
+ 0.021301276981830597 0 0.02154541015625 0 0.021545417606830597 {vdd} 0.02178955078125 {vdd}
+ 0.021789558231830597 0 0.02203369140625 0 0.022033698856830597 {vdd} 0.02227783203125 {vdd}
+ 0.022277839481830597 0 0.02252197265625 0 0.022521980106830597 {vdd} 0.02276611328125 {vdd}
+ 0.022766120731830597 0 0.02301025390625 0 0.023010261356830597 {vdd} 0.02325439453125 {vdd}
+ 0.023254401981830597 0 0.02349853515625 0 0.023498542606830597 {vdd} 0.02374267578125 {vdd}
+ 0.023742683231830597 0 0.02398681640625 0 0.023986823856830597 {vdd} 0.02423095703125 {vdd}
+ 0.024230964481830597 0 0.02447509765625 0 0.024475105106830597 {vdd} 0.02471923828125 {vdd}
+ 0.024719245731830597 0 0.02496337890625 0 0.024963386356830597 {vdd} 0.02520751953125 {vdd}
+ 0.025207526981830597 0 0.02545166015625 0 0.025451667606830597 {vdd} 0.02569580078125 {vdd}
+ 0.025695808231830597 0 0.02593994140625 0 0.025939948856830597 {vdd} 0.02618408203125 {vdd}
+ 0.026184089481830597 0 0.02642822265625 0 0.026428230106830597 {vdd} 0.02667236328125 {vdd}
+ 0.026672370731830597 0 0.02691650390625 0 0.026916511356830597 {vdd} 0.02716064453125 {vdd}
+ 0.027160651981830597 0 0.02740478515625 0 0.027404792606830597 {vdd} 0.02764892578125 {vdd}
+ 0.027648933231830597 0 0.02789306640625 0 0.027893073856830597 {vdd} 0.02813720703125 {vdd}
+ 0.028137214481830597 0)
* end of clock
rclk clksrc clkch 1k

* mode lines: a short reset, then run with the choppers on; code at mid scale
vcal calsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rcal calsrc cal 1k
vorst orstsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
rorst orstsrc orst 1k
ven ensrc 0 pwl(0 0 80u 0 80.01u {vdd})
ren ensrc chop_en 1k
rstrobe strobe 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* electrodes: 1 mVpp differential at 40 Hz and 1 mVpp at 300 Hz together, 10 kOhm each, body to vcm
rbody vcm body 10k
vlowp lowp body sin(0 0.25m 40 1m)
vlown lown body sin(0 -0.25m 40 1m)
vsigp sigp lowp sin(0 0.25m 300 1m)
vsign sign lown sin(0 -0.25m 300 1m)
relp sigp inp 10k
reln sign inn 10k

xdut inp inn outp outn vcm iref clkch cal orst cal chop_en strobe t4 t3 t2 t1 t0 cmp vdd 0 zanchop

* comparator's next stage
xcmpload cmpbuf cmp vdd 0 sg13g2_buf_1

* the tones start at 1 ms; the fit takes the last 40 Hz period, from 3 ms, after the onset has died away
.control
save v(inp) v(inn) v(outp) v(outn)
tran 2u 28m 0 5u uic
write band.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
