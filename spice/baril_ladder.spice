* Written by tools/gen_ladder.py: 0.60 V rhigh ladder with a 16-to-1 trim selector

.subckt baril_ladder VLADDER TRIM0 TRIM1 TRIM2 TRIM3 FOOT_EN VREF VDDARRAY VSS

* feed switch, off while the footer is on
* Its well sits on VLADDER, because with the bulk at VDDARRAY the body effect leaves 0.6 V of gate
* drive short of turning it on. With FOOT_EN high the chain drains to VSS and every tap rests at 0 V.
* Its 2.2 kOhm at slow shifts code 13 by 0.76 mV, so the top segment keeps the common length.
XSW tap15 FOOT_EN VLADDER VLADDER sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u

* ladder, 40 mV a segment
* l = 30.6 um gives 100 kOhm at 25 C (rhigh, 3.24 kOhm/um at w = 0.5 um), so 0.4 uA from 0.60 V
XR0 tap1 VSS VSS rhigh w=0.5u l=30.6u b=0
XR1 tap2 tap1 VSS rhigh w=0.5u l=30.6u b=0
XR2 tap3 tap2 VSS rhigh w=0.5u l=30.6u b=0
XR3 tap4 tap3 VSS rhigh w=0.5u l=30.6u b=0
XR4 tap5 tap4 VSS rhigh w=0.5u l=30.6u b=0
XR5 tap6 tap5 VSS rhigh w=0.5u l=30.6u b=0
XR6 tap7 tap6 VSS rhigh w=0.5u l=30.6u b=0
XR7 tap8 tap7 VSS rhigh w=0.5u l=30.6u b=0
XR8 tap9 tap8 VSS rhigh w=0.5u l=30.6u b=0
XR9 tap10 tap9 VSS rhigh w=0.5u l=30.6u b=0
XR10 tap11 tap10 VSS rhigh w=0.5u l=30.6u b=0
XR11 tap12 tap11 VSS rhigh w=0.5u l=30.6u b=0
XR12 tap13 tap12 VSS rhigh w=0.5u l=30.6u b=0
XR13 tap14 tap13 VSS rhigh w=0.5u l=30.6u b=0
XR14 tap15 tap14 VSS rhigh w=0.5u l=30.6u b=0

* select complements
XSELP0 trim0_b TRIM0 VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XSELN0 trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u
XSELP1 trim1_b TRIM1 VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XSELN1 trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u
XSELP2 trim2_b TRIM2 VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XSELN2 trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u
XSELP3 trim3_b TRIM3 VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XSELN3 trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u

* transmission-gate tree, TRIM0 at the taps
* Minimum devices are enough because the tree carries only gate and junction leakage.
XN0_0_0 VSS trim0_b sel0_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_0_0 VSS TRIM0 sel0_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_0_1 tap1 TRIM0 sel0_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_0_1 tap1 trim0_b sel0_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_1_0 tap2 trim0_b sel0_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_1_0 tap2 TRIM0 sel0_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_1_1 tap3 TRIM0 sel0_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_1_1 tap3 trim0_b sel0_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_2_0 tap4 trim0_b sel0_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_2_0 tap4 TRIM0 sel0_2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_2_1 tap5 TRIM0 sel0_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_2_1 tap5 trim0_b sel0_2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_3_0 tap6 trim0_b sel0_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_3_0 tap6 TRIM0 sel0_3 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_3_1 tap7 TRIM0 sel0_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_3_1 tap7 trim0_b sel0_3 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_4_0 tap8 trim0_b sel0_4 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_4_0 tap8 TRIM0 sel0_4 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_4_1 tap9 TRIM0 sel0_4 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_4_1 tap9 trim0_b sel0_4 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_5_0 tap10 trim0_b sel0_5 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_5_0 tap10 TRIM0 sel0_5 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_5_1 tap11 TRIM0 sel0_5 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_5_1 tap11 trim0_b sel0_5 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_6_0 tap12 trim0_b sel0_6 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_6_0 tap12 TRIM0 sel0_6 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_6_1 tap13 TRIM0 sel0_6 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_6_1 tap13 trim0_b sel0_6 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_7_0 tap14 trim0_b sel0_7 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_7_0 tap14 TRIM0 sel0_7 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN0_7_1 tap15 TRIM0 sel0_7 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP0_7_1 tap15 trim0_b sel0_7 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u

XN1_0_0 sel0_0 trim1_b sel1_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_0_0 sel0_0 TRIM1 sel1_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_0_1 sel0_1 TRIM1 sel1_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_0_1 sel0_1 trim1_b sel1_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_1_0 sel0_2 trim1_b sel1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_1_0 sel0_2 TRIM1 sel1_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_1_1 sel0_3 TRIM1 sel1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_1_1 sel0_3 trim1_b sel1_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_2_0 sel0_4 trim1_b sel1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_2_0 sel0_4 TRIM1 sel1_2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_2_1 sel0_5 TRIM1 sel1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_2_1 sel0_5 trim1_b sel1_2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_3_0 sel0_6 trim1_b sel1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_3_0 sel0_6 TRIM1 sel1_3 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN1_3_1 sel0_7 TRIM1 sel1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP1_3_1 sel0_7 trim1_b sel1_3 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u

XN2_0_0 sel1_0 trim2_b sel2_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP2_0_0 sel1_0 TRIM2 sel2_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN2_0_1 sel1_1 TRIM2 sel2_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP2_0_1 sel1_1 trim2_b sel2_0 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN2_1_0 sel1_2 trim2_b sel2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP2_1_0 sel1_2 TRIM2 sel2_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN2_1_1 sel1_3 TRIM2 sel2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP2_1_1 sel1_3 trim2_b sel2_1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u

XN3_0_0 sel2_0 trim3_b VREF VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP3_0_0 sel2_0 TRIM3 VREF VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XN3_0_1 sel2_1 TRIM3 VREF VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XP3_0_1 sel2_1 trim3_b VREF VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u

.ends baril_ladder
