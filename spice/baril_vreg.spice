* baril_vreg: rail-to-rail input class-AB follower that holds VVSS in retention

.subckt baril_vreg VREF FB VVSS REG_EN VDDARRAY VSS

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
XPT tp bd VDDARRAY VDDARRAY sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 30 nA input tail
XPC1 a1 bd VDDARRAY VDDARRAY sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 40 nA summing source
XPC2 gp bd VDDARRAY VDDARRAY sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 40 nA summing source
XPFN vfn bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA class-AB stack
XPSW vsw bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA switch reference
XPCN vcn bd VDDARRAY VDDARRAY sg13_lv_pmos w=1.25u l=2u ad=0.425p as=0.425p pd=3.18u ps=3.18u  $ 12.5 nA cascode reference
XNFP vfp bn VSS VSS sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ half of XBN1 by length, like XTD

* input pairs
XP1 nb2 VREF tp tp sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long channel, weak inversion, own well
XP2 nb1 FB tp tp sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN1 gp VREF tn VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long channel, weak inversion
XN2 a1 FB tn VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tail-current switch
* XNT1 is narrow and long so that NT stays above 4 kT/q at 125 C. At W/L = 1 it sat at 53 mV at fast,
* the tail ran at 1.8 times XPS, and the NMOS pair starved the a1 branch (see the floating source below).
XPS nt vsw tp tp sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches the PMOS pair
XNT1 nt nt VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNT2 tn nt VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* references
XCN vcn vcn VSS VSS sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long and narrow, one Vdsat above a cascode Vgs
XSW vsw vsw VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ about 0.32 V, where the tail moves to the NMOS pair
XDN2 vfn vfn m1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica of XAN
XDN1A m1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ with XDN1B one quarter of XON1 and XON2
XDN1B m1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDP2 vfp vfp m2 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica of XAP
XDP1 m2 m2 VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ one quarter of XOP

* summing
XNK1 b1 vcn nb1 VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNK2 gn vcn nb2 VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNC1 nb1 b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNC2 nb2 b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* class-AB control
* XFN1 alone takes (XPFN current)^2 / (a1 branch current). When that reached the whole a1 branch, as
* at fast, XFP1 went off, a1 fell onto the NMOS tail and the follower held VVSS at 1.3 V at code 15
* with no load. At half width XFN1 leaves XFP1 on at every corner.
XFP1 b1 vfp a1 VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ replica branch of XAP
XFN1 a1 vfn b1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ same as XAN, takes half the share of a 0.3 um device
XAP gn vfp gp VDDARRAY sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XAN gp vfn gn VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output
XOP VVSS gp VDDARRAY VDDARRAY sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 4 x XDP1
XON1 VVSS gn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 4 x XDN1A, two of them for the code-0 sink at fast
XON2 VVSS gn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCMP VVSS gp cap_cmim w=8.2u l=8.2u  $ 0.1 pF Miller
XCMN VVSS gn cap_cmim w=8.2u l=8.2u  $ 0.1 pF Miller

* outputs off
* VFP and VFN are parked too. Left to drift, VFP kept XAP on between XGP and XGN, and 2 to 6 uA flowed
* from VDDARRAY for the first few hundred ns of active mode.
XOFP vfp en VDDARRAY VDDARRAY sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 0.26 um to leak little into VFP when hot
XOFN vfn enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP gp en VDDARRAY VDDARRAY sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XGN gn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends baril_vreg
