* zanchop amplifier core
.subckt core inp inn cip cin vgp vgn outp outn fp fn ci1 ci1b ci2 ci2b co1 co1b co2 co2b orst
+ itail pcas ifold vcm vdd vss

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

* tail, 14 pmos units: 1.4 uA planned, about 1.8 uA at typ because it sits at a lower VSD than the unit diode
xptail tail itail vdd vdd sg13_lv_pmos w=1u l=4u m=14

* input pair in its own well tied to the source
* 4u/1u in two fingers, weak inversion: gm about 18 uS at 0.9 uA (typ); the small gate keeps the gate current near 1.3 pA
xpin1 fp vgp tail tail sg13_lv_pmos w=4u l=1u ng=2
xpin2 fn vgn tail tail sg13_lv_pmos w=4u l=1u ng=2

* fold sinks, 0.9 uA fixed each: 9 nmos units
* 2u/8u units: the sinks see only 0.2 V, so long L keeps their output resistance up
xnsp fp ifold vss vss sg13_lv_nmos w=2u l=8u m=9
xnsn fn ifold vss vss sg13_lv_nmos w=2u l=8u m=9

* cmfb share of the sinks, 0.2 uA each at balance
* 1u/4u: a quarter of the 2u/8u gate area, so the mirror pole sits well above the cmfb loop's crossover
xncp fp cmc vss vss sg13_lv_nmos w=1u l=4u m=4
xncn fn cmc vss vss sg13_lv_nmos w=1u l=4u m=4

* output chopper at the fold nodes: phase 1 fp to the outp branch
* 1u/0.13u: low on resistance at 0.15 V; overlapping clocks keep a path at every edge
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
* booster, 50 nA: its gate-source voltage sets the fold nodes near 0.2 V
xnbp ngp xp vss vss sg13_lv_nmos w=1u l=2u
xnbn ngn xn vss vss sg13_lv_nmos w=1u l=2u
xpbp ngp itail vdd vdd sg13_lv_pmos w=1u l=8u
xpbn ngn itail vdd vdd sg13_lv_pmos w=1u l=8u

* pmos cascodes
xpcasp outp pcas yp vdd sg13_lv_pmos w=2u l=1u
xpcasn outn pcas yn vdd sg13_lv_pmos w=2u l=1u

* pmos output sources, 0.3 uA each: 3 units
* long L: low gm against the pair for baseband flicker after CHout
xpldp yp itail vdd vdd sg13_lv_pmos w=1u l=4u m=3
xpldn yn itail vdd vdd sg13_lv_pmos w=1u l=4u m=3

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

* cmfb amplifier: pmos pair, 100 nA tail
xpcmt cmtail itail vdd vdd sg13_lv_pmos w=1u l=4u
* 1u/1u: small gate, small gate current into cms
xpcm1 vss cms cmtail cmtail sg13_lv_pmos w=1u l=1u
xpcm2 cmc vcm cmtail cmtail sg13_lv_pmos w=1u l=1u
xncmd cmc cmc vss vss sg13_lv_nmos w=1u l=4u

* common-mode compensation
xccp outp vss cap_cmim w=8u l=8u
xccn outn vss cap_cmim w=8u l=8u
.ends core
