* Pin orders changed from the kit's, so the converter must follow the library it is given
.subckt sg13g2_nand2_1 VSS VDD B A Y
.ends
.subckt sg13g2_dfrbpq_1 CLK D RESET_B Q VDD VSS
.ends
.subckt sg13g2_and2_1 A B X VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
