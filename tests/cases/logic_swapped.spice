* Cells with the inverter's A and Y swapped
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
