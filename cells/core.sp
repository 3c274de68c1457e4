* zanchop amplifier core
.subckt core inp inn cip cin vgp vgn outp outn fp fn ci1 ci1b ci2 ci2b co1 co1b co2 co2b orst
+ itail pcas vdd vss

* input chopper: phase 1 straight, phase 2 crossed
* 1u/0.13u: 10 pF behind a 10 kOhm electrode settles in ns, least charge injected
xcinp1 inp ci1 cip vss sg13_lv_nmos w=1u l=0.13u
xcipp1 inp ci1b cip vdd sg13_lv_pmos w=1u l=0.13u
xcinn1 inn ci1 cin vss sg13_lv_nmos w=1u l=0.13u
xcipn1 inn ci1b cin vdd sg13_lv_pmos w=1u l=0.13u
xcinp2 inp ci2 cin vss sg13_lv_nmos w=1u l=0.13u
xcipp2 inp ci2b cin vdd sg13_lv_pmos w=1u l=0.13u
xcinn2 inn ci2 cip vss sg13_lv_nmos w=1u l=0.13u
xcipn2 inn ci2b cip vdd sg13_lv_pmos w=1u l=0.13u

* tail, 14 units of the 1u/4u pmos unit: about 1.8 uA at typ, since it sits at a lower VSD than the unit diode
xptail1 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail2 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail3 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail4 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail5 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail6 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail7 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail8 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail9 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail10 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail11 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail12 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail13 tail itail vdd vdd sg13_lv_pmos w=1u l=4u
xptail14 tail itail vdd vdd sg13_lv_pmos w=1u l=4u

* input pair in its own well tied to the source
* 30u/3u in 4 fingers (90 um2): flicker at 2 kHz about a fifth of the 4u/1u pair's, gm about 27 uS at 0.9 uA
xpin1 fp vgp tail tail sg13_lv_pmos w=30u l=3u ng=4
xpin2 fn vgn tail tail sg13_lv_pmos w=30u l=3u ng=4

* gate line of the fold sinks: one pmos unit into a diode of the sinks' size
xpsg sg itail vdd vdd sg13_lv_pmos w=1u l=4u
xnsg sg sg vss vss sg13_lv_nmos w=2u l=16u

* fold sinks, 9 units a side, 0.9 uA
* 2u/16u: 32 um2 a unit against flicker at 2 kHz, low gm against the pair's; long L for output resistance at 0.2 V
xnsp1 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp2 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp3 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp4 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp5 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp6 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp7 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp8 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsp9 fp sg vss vss sg13_lv_nmos w=2u l=16u
xnsn1 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn2 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn3 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn4 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn5 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn6 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn7 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn8 fn sg vss vss sg13_lv_nmos w=2u l=16u
xnsn9 fn sg vss vss sg13_lv_nmos w=2u l=16u

* cmfb share of the sinks, 4 units a side
* 1u/4u: a quarter of the 2u/8u gate area, so the mirror pole sits well above the cmfb loop's crossover
xncp1 fp cmc vss vss sg13_lv_nmos w=1u l=4u
xncp2 fp cmc vss vss sg13_lv_nmos w=1u l=4u
xncp3 fp cmc vss vss sg13_lv_nmos w=1u l=4u
xncp4 fp cmc vss vss sg13_lv_nmos w=1u l=4u
xncn1 fn cmc vss vss sg13_lv_nmos w=1u l=4u
xncn2 fn cmc vss vss sg13_lv_nmos w=1u l=4u
xncn3 fn cmc vss vss sg13_lv_nmos w=1u l=4u
xncn4 fn cmc vss vss sg13_lv_nmos w=1u l=4u

* output chopper at the fold nodes: phase 1 fp to the outp branch
* 1u/0.13u: low on resistance at 0.2 V; overlapping clocks keep a path at every edge
xconp1 fp co1 xp vss sg13_lv_nmos w=1u l=0.13u
xcopp1 fp co1b xp vdd sg13_lv_pmos w=1u l=0.13u
xconn1 fn co1 xn vss sg13_lv_nmos w=1u l=0.13u
xcopn1 fn co1b xn vdd sg13_lv_pmos w=1u l=0.13u
xconp2 fp co2 xn vss sg13_lv_nmos w=1u l=0.13u
xcopp2 fp co2b xn vdd sg13_lv_pmos w=1u l=0.13u
xconn2 fn co2 xp vss sg13_lv_nmos w=1u l=0.13u
xcopn2 fn co2b xp vdd sg13_lv_pmos w=1u l=0.13u

* nmos cascodes, regulated
* the kit's nmos keeps an Early voltage of only 2 to 5 V even at long L, so a plain cascode
* leaves this side near 25 MOhm; a common-source booster on each fold node lifts it about 20 times
xncasp outp ngp xp vss sg13_lv_nmos w=4u l=2u
xncasn outn ngn xn vss sg13_lv_nmos w=4u l=2u

* boosters on the fold nodes ahead of CHout, 50 nA, so that their flicker is chopped
* 2u/8u: their VGS sets the fold nodes, 0.24 V at slow_cold, low enough for the output's low peak;
* 2u/32u boosters with 4u/32u loads rang at 1.6 MHz
xnbp bp fp vss vss sg13_lv_nmos w=2u l=8u
xnbn bn fn vss vss sg13_lv_nmos w=2u l=8u
* 1u/8u on the 1u/4u unit line: half a unit
xpbp bp itail vdd vdd sg13_lv_pmos w=1u l=8u
xpbn bn itail vdd vdd sg13_lv_pmos w=1u l=8u

* booster chopper, clocked with CHout: each booster drives the cascode that its fold node feeds
* nmos alone: the cascode gates sit near 0.6 V and load only a gate, 0.5u/0.13u for little charge
xchbp1 bp co1 ngp vss sg13_lv_nmos w=0.5u l=0.13u
xchbn1 bn co1 ngn vss sg13_lv_nmos w=0.5u l=0.13u
xchbp2 bp co2 ngn vss sg13_lv_nmos w=0.5u l=0.13u
xchbn2 bn co2 ngp vss sg13_lv_nmos w=0.5u l=0.13u

* pmos cascodes
* 8u/2u: weak inversion, least VSD at the top of the output swing
xpcasp outp pcas yp vdd sg13_lv_pmos w=8u l=2u
xpcasn outn pcas yn vdd sg13_lv_pmos w=8u l=2u

* output source chopper, clocked with CHout: the sources' flicker leaves baseband
* pmos alone near vdd; 1u/0.13u for low on resistance, both on through CHout's overlap
xchsp1 sp co1b yp vdd sg13_lv_pmos w=1u l=0.13u
xchsn1 sn co1b yn vdd sg13_lv_pmos w=1u l=0.13u
xchsp2 sp co2b yn vdd sg13_lv_pmos w=1u l=0.13u
xchsn2 sn co2b yp vdd sg13_lv_pmos w=1u l=0.13u

* pmos output sources, 3 units a side, 0.3 uA
* 2u/8u, the unit's W/L at four times its area: low gm/ID and large gate against flicker
xpldp1 sp itail vdd vdd sg13_lv_pmos w=2u l=8u
xpldp2 sp itail vdd vdd sg13_lv_pmos w=2u l=8u
xpldp3 sp itail vdd vdd sg13_lv_pmos w=2u l=8u
xpldn1 sn itail vdd vdd sg13_lv_pmos w=2u l=8u
xpldn2 sn itail vdd vdd sg13_lv_pmos w=2u l=8u
xpldn3 sn itail vdd vdd sg13_lv_pmos w=2u l=8u

* common-mode sense: pseudo-resistors for DC, capacitors for speed
* about 30 GOhm a side: far above the output resistance, low enough that the cmfb gate current moves cms a few mV
xprsp1 msp msp outp msp sg13_lv_pmos w=0.9u l=1u
xprsp2 msp msp cms msp sg13_lv_pmos w=0.9u l=1u
xprsn1 msn msn outn msn sg13_lv_pmos w=0.9u l=1u
xprsn2 msn msn cms msn sg13_lv_pmos w=0.9u l=1u
xcsp outp cms cap_cmim w=5u l=5u
xcsn outn cms cap_cmim w=5u l=5u

* sense reset while orst is high
xorinv orstb orst vdd vss sg13g2_inv_1
xsrnp outp orst cms vss sg13_lv_nmos w=0.3u l=0.13u
xsrpp outp orstb cms vdd sg13_lv_pmos w=0.3u l=0.13u
xsrnn outn orst cms vss sg13_lv_nmos w=0.3u l=0.13u
xsrpn outn orstb cms vdd sg13_lv_pmos w=0.3u l=0.13u

* output common-mode reference at vdd/2, four equal diodes each in its own well
* the outputs sit midway between the nmos floor (fold node and cascode, about 0.34 V at slow_cold)
* and the pmos ceiling (about 0.83 V there), not at vcm = 0.4 vdd, where the low peak at 5 mVpp
* would fall under the floor; 2u/1u at vdd/4 each: weak inversion, nanoamperes
xpcr1 cr1 cr1 vdd vdd sg13_lv_pmos w=2u l=1u
xpcr2 cmref cmref cr1 cr1 sg13_lv_pmos w=2u l=1u
xpcr3 cr3 cr3 cmref cmref sg13_lv_pmos w=2u l=1u
xpcr4 vss vss cr3 cr3 sg13_lv_pmos w=2u l=1u

* cmfb amplifier: pmos pair, 100 nA tail
xpcmt cmtail itail vdd vdd sg13_lv_pmos w=1u l=4u
* 4u/1u: weak inversion, so that the tail keeps its VSD with the outputs at vdd/2 at slow_cold
xpcm1 vss cms cmtail cmtail sg13_lv_pmos w=4u l=1u
xpcm2 cmc cmref cmtail cmtail sg13_lv_pmos w=4u l=1u
xncmd cmc cmc vss vss sg13_lv_nmos w=1u l=4u

* common-mode compensation
xccp outp vss cap_cmim w=8u l=8u
xccn outn vss cap_cmim w=8u l=8u
.ends core
