* subcircuit ports only, the footer in another order than its schematic
.subckt baril_ladder VLADDER TRIM0 TRIM1 TRIM2 TRIM3 VREF VDDARRAY VSS
.ends baril_ladder
.subckt baril_vreg VREF FB VVSS REG_EN
+ VDDARRAY VSS
.ends baril_vreg
.subckt baril_footer VDDARRAY VVSS FOOT_EN VSS
.ends baril_footer
.subckt baril_precharge BL BLB PCB VDDARRAY
.ends baril_precharge
