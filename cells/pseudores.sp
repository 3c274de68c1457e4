* zanchop pseudo-resistor element: one pmos, its gate on the bias cell's replica-held line prg
.subckt pseudores a b prg vdd vss l=280u nf=1

* a and b are the two ends; the well sits on b, the end away from vg in every use (the feedback
* node for Rfb, vcm for the vg path), so the end at vg has no well capacitance
* fingers of 0.15u, the kit's least width: least current for a given length
* the replica holds prg so that a 0.15u/1u finger with source and well at vcm carries 2 pA; with
* both ends near vcm an element conducts about UT / (2 pA x its length in um / nf), a spread of
* about 1.3 over the corners (the thermal voltage and the length scaling)
xp a prg b b sg13_lv_pmos w={nf*0.15u} l={l} ng={nf}
.ends pseudores
