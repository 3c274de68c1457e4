.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt core a b
xi a b vdd vss sg13g2_inv_1
.ends
