* baril_bitcell: 6T bitcell, pull-downs on the virtual ground VVSS

* Junctions follow a mirrored cell. The bitline and rail contacts are shared with the
* neighbour row, so each device carries half of a 0.34 um contacted strip there, and the
* access and pull-down split the 0.38 um storage-node strip between them.

.subckt baril_bitcell BL BLB WL VDDARRAY VVSS VSS

* pull-ups at 0.26 um leak 0.43 nA each at fast against 2.26 nA at 0.13 um (tables/ioff_fast.csv),
* and a write now fights half the drive (pull-up to access ratio 0.29 against 0.58). Their
* junctions depend on width and strip only, so they keep the minimum-length figures.
XPU1 q qb VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.26u ng=1
+ ad=0.051p as=0.0255p pd=0.83u ps=0.49u
XPU2 qb q VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.26u ng=1
+ ad=0.051p as=0.0255p pd=0.83u ps=0.49u

* pull-downs, cell ratio 1.54 against the access devices for read stability
XPD1 q qb VVSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
+ ad=0.076p as=0.068p pd=0.52u ps=0.74u
XPD2 qb q VVSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
+ ad=0.076p as=0.068p pd=0.52u ps=0.74u

* access
XPG1 BL WL q VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
+ ad=0.0442p as=0.0494p pd=0.60u ps=0.38u
XPG2 BLB WL qb VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
+ ad=0.0442p as=0.0494p pd=0.60u ps=0.38u

.ends baril_bitcell
