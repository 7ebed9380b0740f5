* baril_retention_core: ladder, follower and footer on the virtual ground rail

.subckt baril_retention_core VLADDER TRIM0 TRIM1 TRIM2 TRIM3 REG_EN FOOT_EN VVSS VDDARRAY VSS

XLADDER VLADDER TRIM0 TRIM1 TRIM2 TRIM3 FOOT_EN vref_tap VDDARRAY VSS baril_ladder

* reference hold and ramp
* The follower input is held at VSS while the footer is on, so the loop is balanced at the
* hand-over and does not wind up. It then rises with the RC below once FOOT_EN falls.
XRRAMP vref_tap vref VSS rhigh w=0.5u l=310u b=0  $ 1 MOhm
* Keep XCRAMP small. At the slow corner the ladder mux adds about 2 MOhm to XRRAMP, and 0.5 pF
* gave a 2 us ramp that alone missed the start-up bound.
XCRAMP vref VSS cap_cmim w=8.2u l=8.2u  $ 0.1 pF
XHOLD vref FOOT_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, its leakage drops only about 1 mV on XRRAMP

XVREG vref VVSS VVSS REG_EN FOOT_EN VDDARRAY VSS baril_vreg
XFOOTER VVSS FOOT_EN VDDARRAY VSS baril_footer

.ends baril_retention_core
