* zanchop trim dac
.subckt trimdac fp fn t4 t3 t2 t1 t0 idac vdd vss

* binary-weighted sources on the pmos unit line, unit about 9 nA at typ
* 0.3u/20u on the 1u/4u unit line; long L for matching at a few nA
* m shares one mismatch draw a bit, so the larger bits' errors read pessimistic
xpu4 s4 idac vdd vdd sg13_lv_pmos w=0.3u l=20u m=16
xpu3 s3 idac vdd vdd sg13_lv_pmos w=0.3u l=20u m=8
xpu2 s2 idac vdd vdd sg13_lv_pmos w=0.3u l=20u m=4
xpu1 s1 idac vdd vdd sg13_lv_pmos w=0.3u l=20u m=2
xpu0 s0 idac vdd vdd sg13_lv_pmos w=0.3u l=20u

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
