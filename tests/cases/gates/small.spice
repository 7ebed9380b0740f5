* small_gates: sg13g2_stdcell gates of small, written by tools/gates_to_spice.py
.subckt small_gates CLK RST_N A B Y Q Z VDD VSS
X_1_ n__0_ A Q VDD VSS sg13g2_nand2_1
Xu_flop_0 Q CLK n__0_ RST_N VDD VSS sg13g2_dfrbpq_1
X_2_ Y B tie_hi VDD VSS sg13g2_and2_1
Xtie_lo Z VDD VSS sg13g2_tielo
Xtie_hi tie_hi VDD VSS sg13g2_tiehi
.ends small_gates
