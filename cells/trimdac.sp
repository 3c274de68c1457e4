* zanchop trim dac
.subckt trimdac fp fn t4 t3 t2 t1 t0 idac vdd vss

* unit sources on the pmos unit line, about 4.5 nA at typ
* 0.3u/40u on the 1u/4u unit line: a code step moves two units, half a millivolt at the input
* every unit its own instance, so that each draws its own mismatch
* bit 4, 16 units
xpu4_1 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_2 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_3 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_4 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_5 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_6 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_7 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_8 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_9 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_10 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_11 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_12 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_13 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_14 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_15 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu4_16 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
* bit 3, 8 units
xpu3_1 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_2 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_3 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_4 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_5 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_6 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_7 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu3_8 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
* bit 2, 4 units
xpu2_1 s2 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu2_2 s2 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu2_3 s2 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu2_4 s2 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
* bit 1, 2 units
xpu1_1 s1 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
xpu1_2 s1 idac vdd vdd sg13_lv_pmos w=0.3u l=40u
* bit 0, 1 unit
xpu0_1 s0 idac vdd vdd sg13_lv_pmos w=0.3u l=40u

* fixed unit to fn, half a code step: mid code steers 16 units each way, an exact zero
xpuz fn idac vdd vdd sg13_lv_pmos w=0.3u l=40u

* code complements
xinv4 t4b t4 vdd vss sg13g2_inv_1
xinv3 t3b t3 vdd vss sg13g2_inv_1
xinv2 t2b t2 vdd vss sg13g2_inv_1
xinv1 t1b t1 vdd vss sg13g2_inv_1
xinv0 t0b t0 vdd vss sg13g2_inv_1

* steering: a set bit sends its current to fp, which raises outp - outn
* 0.3u/0.5u: fully on at the fold nodes, little charge on the code edges
xsp4 fp t4b s4 vdd sg13_lv_pmos w=0.3u l=0.5u
xsn4 fn t4 s4 vdd sg13_lv_pmos w=0.3u l=0.5u
xsp3 fp t3b s3 vdd sg13_lv_pmos w=0.3u l=0.5u
xsn3 fn t3 s3 vdd sg13_lv_pmos w=0.3u l=0.5u
xsp2 fp t2b s2 vdd sg13_lv_pmos w=0.3u l=0.5u
xsn2 fn t2 s2 vdd sg13_lv_pmos w=0.3u l=0.5u
xsp1 fp t1b s1 vdd sg13_lv_pmos w=0.3u l=0.5u
xsn1 fn t1 s1 vdd sg13_lv_pmos w=0.3u l=0.5u
xsp0 fp t0b s0 vdd sg13_lv_pmos w=0.3u l=0.5u
xsn0 fn t0 s0 vdd sg13_lv_pmos w=0.3u l=0.5u
.ends trimdac
