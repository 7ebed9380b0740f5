* baril_vreg: rail-to-rail input class-AB follower that holds VVSS in retention

.subckt baril_vreg VREF FB VVSS REG_EN HOLD VDDARRAY VSS

* enable
XENP1 enb REG_EN VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XENN1 enb REG_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XENP2 en enb VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XENN2 en enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* bias core, 22 nA from the Vgs difference of XBN1 and XBN2 across RB
XBP0 bd bd VDDARRAY VDDARRAY sg13_lv_pmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ 1.25 sq, 20 nA/sq weak inversion, long for mirror accuracy
XBP1 bn bd VDDARRAY VDDARRAY sg13_lv_pmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ matches XBP0
XBN1 bn bn VSS VSS sg13_lv_nmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long enough that BN sits above 4 kT/q when hot (0.14 V at fast), so the NMOS mirrors copy it
XBN2 bd bn ba VSS sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ eight times XBN1
XRB1 ba bx VSS rhigh w=0.5u l=400u b=0  $ 1.3 MOhm, left alone during the boost
XRB2 bx VSS VSS rhigh w=0.5u l=810u b=0  $ 2.6 MOhm, shorted during the boost

* start-up
* While REG_EN is low S is held at VSS. Once enabled, XSK feeds BN until the core's own
* current, copied by XSC, lifts S and turns the kick off, so no current is left in this branch.
XSP s enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSC s bd VDDARRAY VDDARRAY sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 5 nA copy, sets the kick length on the node capacitance
XSE nk enb VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSK bn s nk VDDARRAY sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ kick into BN

* entry boost
* From REG_EN rising, XBST shorts XRB2 and the whole bias runs at three times its current, so the
* follower slews VVSS to its code within the start-up bound. XTD drains TB with a copy of the bias,
* so the boost lasts longer where the bias is weak (about 2.6 us at typical and 8 us at slow). Once TB
* is at VSS the branch has no drain voltage and draws nothing.
XTP tb en VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ recharges TB while disabled
XTS tb s tx VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ waits for the kick, whose current would drain TB at once
XTD tx bn VSS VSS sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half of XBN1 by length, since a narrower copy ran at 0.4 to 0.84 of it over the corners
XTC tb VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF sets the boost length
XBST bx tb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ longer than minimum to leak little across XRB2 when hot

* bias off
XDP bd en VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDA bn enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* bias mirrors
XPT tp bd VDDARRAY VDDARRAY sg13_lv_pmos w=4.5u l=2u ad=1.53p as=1.53p pd=9.68u ps=9.68u  $ 45 nA tail, the PMOS pair alone below code 5
* XPC1 and XPC2 carry 40 nA against 11 nA in each NMOS input, so their mismatch reaches the input
* multiplied by that ratio at the high codes. 32 um2 each keeps it near the 4/2 um pair's old figure.
XPC1 a1 bd VDDARRAY VDDARRAY sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 40 nA summing source
XPC2 gp bd VDDARRAY VDDARRAY sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 40 nA summing source
XPFN vfn bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA class-AB stack
XPSW vsw bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA switch reference
XPCN vcn bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA cascode reference
XNFP vfp bn VSS VSS sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half of XBN1 by length, like XTD

* input pairs
XP1 nb2 VREF tp tp sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long channel, weak inversion, own well; 8 um2 keeps its gate charge off VREF
XP2 nb1 FB tp tp sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN1 gp VREF tn VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ long channel, weak inversion
XN2 a1 FB tn VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail-current switch
* The NMOS tail mirror is made of equal 0.5/4 um units, narrow and long so that NT stays above 4 kT/q at
* 125 C (at W/L = 1 it sat at 53 mV at fast). A 0.33 um copy of a 0.5 um diode ran at 1.0 of it at ff and
* -40 C, where the NMOS pair then took nearly all of XPC1 and XPC2 and their branches' poles fell onto the
* crossover. Two diode units and one output unit halve the tail at every corner.
XPS nt vsw tp tp sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matches the PMOS pair
XNT1A nt nt VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNT1B nt nt VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNT2 tn nt VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one unit of three, so the NMOS pair runs at half the tail

* references
XCN vcn vcn VSS VSS sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long and narrow, one Vdsat above a cascode Vgs
XSW vsw vsw VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ about 0.32 V, where the tail moves to the NMOS pair
XDN2 vfn vfn m1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica of XAN
XDN1A m1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ with XDN1B one eighth of XON1 and XON2
XDN1B m1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDP2 vfp vfp m2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica of XAP
XDP1 m2 m2 VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ one eighth of XOP

* summing
XNK1 b1 vcn nb1 VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNK2 gn vcn nb2 VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Each half of the summing mirror carries XPC1's current plus the PMOS pair's, two to three times an input
* device's, so its threshold error reaches the input multiplied by that ratio. Twelve 0.13 um segments in
* series give 5.6 um2 at the short-channel threshold, whose gate voltage leaves XNK1 and XNK2 their drain
* headroom at 125 C. A single long device of that area sits near 10 mV at fast and pushes XNC1 into triode.
XNC1_1 nb1 b1 xnc1_1 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u  $ 3.6/1.56 um in twelve
XNC1_2 xnc1_1 b1 xnc1_2 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_3 xnc1_2 b1 xnc1_3 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_4 xnc1_3 b1 xnc1_4 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_5 xnc1_4 b1 xnc1_5 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_6 xnc1_5 b1 xnc1_6 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_7 xnc1_6 b1 xnc1_7 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_8 xnc1_7 b1 xnc1_8 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_9 xnc1_8 b1 xnc1_9 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_10 xnc1_9 b1 xnc1_10 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_11 xnc1_10 b1 xnc1_11 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC1_12 xnc1_11 b1 VSS VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_1 nb2 b1 xnc2_1 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_2 xnc2_1 b1 xnc2_2 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_3 xnc2_2 b1 xnc2_3 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_4 xnc2_3 b1 xnc2_4 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_5 xnc2_4 b1 xnc2_5 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_6 xnc2_5 b1 xnc2_6 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_7 xnc2_6 b1 xnc2_7 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_8 xnc2_7 b1 xnc2_8 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_9 xnc2_8 b1 xnc2_9 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_10 xnc2_9 b1 xnc2_10 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_11 xnc2_10 b1 xnc2_11 VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
XNC2_12 xnc2_11 b1 VSS VSS sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u

* class-AB control
* XFP1 alone carries the a1 branch into B1. A parallel NMOS replica of XAN took the whole branch whenever
* B1 sat low, cut XFP1 off and dropped A1 onto the NMOS tail, and without it B1 may sit anywhere.
XFP1 b1 vfp a1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica branch of XAP
XAP gn vfp gp VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAN gp vfn gn VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output
* Eight times the replicas, so that the quiescent current puts the output pole well above the unity-gain
* frequency at light load. At four times the phase margin fell to about 43 deg at slow, code 10, with the
* 45 nA tail.
XOP VVSS gp VDDARRAY VDDARRAY sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 8 x XDP1
XON1 VVSS gn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 8 x XDN1A, two of them for the code-0 sink at fast
XON2 VVSS gn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 0.115 pF each sets the crossover below the fold's poles at ff and -40 C. More slows the start-up: 0.135 pF
* took the slow corner to 5.9 us on the schematic.
XCMP VVSS gp cap_cmim w=8.8u l=8.8u  $ 0.115 pF Miller
XCMN VVSS gn cap_cmim w=8.8u l=8.8u  $ 0.115 pF Miller

* outputs off
* VFP and VFN are parked too. Left to drift, VFP kept XAP on between XGP and XGN, and 2 to 6 uA flowed
* from VDDARRAY for the first few hundred ns of active mode.
XOFP vfp en VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 0.26 um to leak little into VFP when hot
XOFN vfn enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP gp en VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XGN gn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* footer hand-over
* While HOLD is high the footer holds VVSS at VSS, where XON has no drain voltage, so the loop winds GP down
* on its own offset and XOP then drives up to 2 uA into the footer, which lifted VVSS by 40 mV at the
* hand-over at sf. XHC clamps GP one diode below VDDARRAY, where XOP passes a quarter of the clamp current,
* and lets go when the footer does, so GP starts near its working level.
XHP1 holdb HOLD VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XHN1 holdb HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XHS hc holdb VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long, so its leakage into GP is small when hot
XHC gp gp hc VDDARRAY sg13_lv_pmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u  $ four times XOP

.ends baril_vreg
