* zanchop pseudo-resistor element: one pmos, its gate on the bias cell's replica-held line prg
.subckt pseudores a b prg vdd vss l=280u nf=1

* a and b are the two ends; the well sits on b, the quieter end: vg for Rfb (the feedback node
* jumps by the output at every chopper edge), vcm for the vg path Rc (the end away from vg, so
* that vg rising over vcm raises the current as exp(V/UT) and bounds the excursion)
* fingers of 0.15u, the kit's least width: least current for a given length
* the replica holds prg so that a 0.15u/1u finger with source and well at vcm carries 2 pA; with
* both ends near vcm each um of a finger's length gives about UT / 2.4 pA (10.8 GOhm at typ),
* and nf fingers side by side divide it; vdd and vss carry nothing, they keep the cells' interface
* (scratch runs of the pseudores bench, 2026-12-23: Rfb 2788, 2336, 1837 GOhm at 10 mV, typ,
* slow_cold, fast_hot; Rc 1.08, 1.06, 1.42 GOhm at zero volts)
* default: the Rfb element, 280 um long, so that its chord at 50 mV stays above 1 TOhm at every
* corner (1641, 1241, 1450 GOhm); longer elements conduct relatively more at fast_hot
xp a prg b b sg13_lv_pmos w={nf*0.15u} l={l} ng={nf}
.ends pseudores
