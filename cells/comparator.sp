* comparator: PMOS-input StrongARM and a NOR set-reset latch
* q = 1 when inp > inn at the rising edge of strobe; q holds while strobe is low.
* No static current: the tail is off and every internal node sits at vss while strobe is low.
* Junction areas: the kit's MOS subcircuit computes as, ad, ps, pd from w and ng when they are not given.

.subckt comparator inp inn strobe q vdd vss

* strobe complement drives the tail and the reset switches
xstrb strobeb strobe vdd vss sg13g2_inv_1

* tail switch: on while strobe is high
* 2u/0.13u: a few uA for a decision in tens of ns, off between strobes
xptail tail strobeb vdd vdd sg13_lv_pmos w=2u l=0.13u

* input pair, PMOS: the channel outputs sit near 0.48 V, well below vdd
* 4u/0.5u: about 10 mV offset sigma, 0.1 mV at the channel input behind its gain of 100
xpin1 x1 inp tail tail sg13_lv_pmos w=4u l=0.5u
xpin2 x2 inn tail tail sg13_lv_pmos w=4u l=0.5u

* cross-coupled PMOS: regeneration from the x nodes
* 1u/0.13u: fast and small, their offset is divided by the input pair's gain
xplat1 oa ob x1 tail sg13_lv_pmos w=1u l=0.13u
xplat2 ob oa x2 tail sg13_lv_pmos w=1u l=0.13u

* cross-coupled NMOS: completes the latch to vss
* 0.5u/0.13u: small load on oa, ob
xnlat1 oa ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xnlat2 ob oa vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset switches: x and o nodes to vss while strobe is low
* 0.3u/0.13u: they clear fF nodes within a ns and add little load
xnrx1 x1 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnrx2 x2 strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnro1 oa strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnro2 ob strobeb vss vss sg13_lv_nmos w=0.3u l=0.13u

* inp > inn: xpin2 carries more current, ob rises first
* set-reset latch: ob sets q, oa resets it, both low holds
xnorq q oa qb vdd vss sg13g2_nor2_1
xnorqb qb ob q vdd vss sg13g2_nor2_1

.ends comparator
