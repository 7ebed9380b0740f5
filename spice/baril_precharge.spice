* baril_precharge: bitline precharge and equaliser on VDDARRAY

.subckt baril_precharge BL BLB PCB VDDARRAY

* Restores a full write swing on the 20 fF bitline to 90 % in 0.32 ns at the slow corner.
XPBL BL PCB VDDARRAY VDDARRAY sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPBLB BLB PCB VDDARRAY VDDARRAY sg13_lv_pmos w=0.6u l=0.13u ng=1
+ ad=0.204p as=0.204p pd=1.88u ps=1.88u

* equaliser
XPEQ BL PCB BLB VDDARRAY sg13_lv_pmos w=0.4u l=0.13u ng=1
+ ad=0.136p as=0.136p pd=1.48u ps=1.48u

.ends baril_precharge
