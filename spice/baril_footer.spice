* baril_footer: active-mode footer from VVSS to VSS with its gate driver

.subckt baril_footer VVSS FOOT_EN VDDARRAY VSS

* gate driver
XDP1 foot_b FOOT_EN VDDARRAY VDDARRAY sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small load on the FOOT_EN pin
XDN1 foot_b FOOT_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDP2 gate foot_b VDDARRAY VDDARRAY sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 25 fF of footer gate in a few hundred ps
XDN2 gate foot_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* footer, ten 2 um fingers with shared diffusions
* Minimum length leaks least per um here, and 20 um keeps VVSS within a few mV of VSS in active mode.
XF VVSS gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=25.4u ps=30.48u

.ends baril_footer
