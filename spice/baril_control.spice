* baril_control: input flip-flops, self-timed access pulse and sense-enable delay chain, sg13_lv
.subckt baril_control CLK CEN WEN A0 A1 A2 A3 AL0 AL1 AL2 AL3 DCLK PCB WLEN SAE WP VDD VSS

* Gates
* Junctions follow the kit's cells: 0.34 um of diffusion beside every gate.
.subckt baril_control_inv A Y VDD VSS wn=0.42u wp=0.64u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends baril_control_inv

.subckt baril_control_nand2 A B Y VDD VSS wn=0.64u wp=0.42u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends baril_control_nand2

.subckt baril_control_nand3 A B C Y VDD VSS wn=0.84u wp=0.42u
XNA Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNB mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNC mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends baril_control_nand3

.subckt baril_control_nor2 A B Y VDD VSS wn=0.42u wp=1.0u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends baril_control_nor2

* Transmission gate, conducting while N is high and P is low
.subckt baril_control_pass X Y N P VDD VSS w=0.42u
XN X N Y VSS sg13_lv_nmos w={w} l=0.13u ad={w*0.34e-6} as={w*0.34e-6} pd={2*w+0.68e-6} ps={2*w+0.68e-6}
XP X P Y VDD sg13_lv_pmos w={w} l=0.13u ad={w*0.34e-6} as={w*0.34e-6} pd={2*w+0.68e-6} ps={2*w+0.68e-6}
.ends baril_control_pass

* Positive-edge flip-flop on the shared clock phases CK and CKB
* Small devices throughout, because each output drives one or two gates nearby.
.subckt baril_control_dff D Q CK CKB VDD VSS
* The pin drives gates only, never the pass gate's diffusion, so an input held high by the always-on
* domain cannot feed the n-well while VDD is off.
XDI D d_b VDD VSS baril_control_inv wn=0.3u wp=0.45u
XDB d_b d_buffered VDD VSS baril_control_inv wn=0.3u wp=0.45u
XIN d_buffered master CKB CK VDD VSS baril_control_pass
XM master masterb VDD VSS baril_control_inv wn=0.42u wp=0.64u
XMF masterb masterf VDD VSS baril_control_inv wn=0.3u wp=0.3u
XMK masterf master CK CKB VDD VSS baril_control_pass
XSL masterb slave CK CKB VDD VSS baril_control_pass
XS slave slaveb VDD VSS baril_control_inv wn=0.42u wp=0.64u
XSF slaveb slavef VDD VSS baril_control_inv wn=0.3u wp=0.3u
XSK slavef slave CKB CK VDD VSS baril_control_pass
XQ slave Q VDD VSS baril_control_inv wn=0.42u wp=0.64u
.ends baril_control_dff

* The same with a reset that clears both latches, R active high and RB its complement
.subckt baril_control_dffr D Q R RB CK CKB VDD VSS
XIN D master CKB CK VDD VSS baril_control_pass
* The access path runs from masterb to Q, so the master gate and the slave pass are wider.
XM master RB masterb VDD VSS baril_control_nand2 wn=0.84u wp=0.64u
XMF masterb masterf VDD VSS baril_control_inv wn=0.3u wp=0.3u
XMK masterf master CK CKB VDD VSS baril_control_pass
XSL masterb slave CK CKB VDD VSS baril_control_pass w=0.74u
XS slave R slaveb VDD VSS baril_control_nor2 wn=0.3u wp=0.6u
XSF slaveb slavef VDD VSS baril_control_inv wn=0.3u wp=0.3u
XSK slavef slave CKB CK VDD VSS baril_control_pass
* Q feeds the pulse logic and both release chains, so it is twice the size of the others.
XQ slave Q VDD VSS baril_control_inv wn=0.74u wp=1.12u
.ends baril_control_dffr

* Clock phases for the input flip-flops
* Six flip-flops and the sense-enable latch load each phase with about 15 fF.
XCKB CLK ckb VDD VSS baril_control_inv wn=1.0u wp=1.5u
XCK ckb ck VDD VSS baril_control_inv wn=1.0u wp=1.5u

* Write-driver clock, gated to write cycles
* The sixteen data flip-flops and their clock wire switch about 0.2 pF, some 30 uA at 100 MHz, so DCLK
* pulses only when a write is sampled. The enable latch is open while CLK is low and closes at the rising
* edge, so DCLK can neither glitch nor cut a pulse short.
XWRQ CEN WEN write_request VDD VSS baril_control_nor2
XWRL write_request write_latch ckb ck VDD VSS baril_control_pass
XWRI write_latch write_latchb VDD VSS baril_control_inv wn=0.3u wp=0.45u
XWRF write_latchb write_latchf VDD VSS baril_control_inv wn=0.3u wp=0.3u
XWRK write_latchf write_latch ck ckb VDD VSS baril_control_pass
* Sixteen data flip-flops (0.75 um of gate each) and 58 um of wire make about 30 fF.
XDCLK1 CLK write_latch dclkb VDD VSS baril_control_nand2 wn=0.64u wp=0.64u
XDCLK2 dclkb DCLK VDD VSS baril_control_inv wn=1.2u wp=2.0u

* Input flip-flops
* The access flip-flop stores NOT CEN, so its output is the access pulse itself until the
* delay chain clears it.
XCENI CEN cen_b VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRUN cen_b run done done_b ck ckb VDD VSS baril_control_dffr
XWEN WEN read ck ckb VDD VSS baril_control_dff
XAL0 A0 AL0 ck ckb VDD VSS baril_control_dff
XAL1 A1 AL1 ck ckb VDD VSS baril_control_dff
XAL2 A2 AL2 ck ckb VDD VSS baril_control_dff
XAL3 A3 AL3 ck ckb VDD VSS baril_control_dff

* Word-line start
* Two stages after the access pulse, so precharge is released and the address has settled
* in the predecoders before any word line can rise.
XST1 run start_b VDD VSS baril_control_inv wn=0.42u wp=0.64u
XST2 start_b start VDD VSS baril_control_inv wn=0.42u wp=0.64u

* Sense-enable delay chain
* Minimum length, so that the chain slows from fast to slow about as much as the cell read
* current falls (2.4 times). FO4 delay rises 2.0 times over the same corners (36.8 to 73.0 ps,
* tables/fo4_fast.csv and tables/fo4_slow.csv), but L = 0.26 um stages slow by only 1.45 times
* and give 990 mV of bitline differential at fast for 560 mV at slow. Six stages leave about
* 220 mV at sf, the corner with the least cell current for its gate delay, and 320 mV at
* typical and fast. XCH5 and XCH6 are larger because chain6 also drives the write extension.
* Add or remove stages in pairs.
XCH1 start chain1 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH2 chain1 chain2 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH3 chain2 chain3 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH4 chain3 chain4 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH5 chain4 chain5 VDD VSS baril_control_inv wn=0.42u wp=0.64u
XCH6 chain5 chain6 VDD VSS baril_control_inv wn=0.6u wp=0.9u

* Write extension
* A write ends six stage delays later than a read. A cell needs 0.32 ns of word line to flip
* at sf and 0.37 ns at slow, and the read timing holds the word line for only 0.37 ns at sf
* (0.61 ns with the extension). write_done stays high in a read and rises after chain11 falls
* in a write.
XCH7 chain6 chain7 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH8 chain7 chain8 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH9 chain8 chain9 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH10 chain9 chain10 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XCH11 chain10 chain11 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XWRITE read write VDD VSS baril_control_inv wn=0.3u wp=0.45u
XWRDONE write chain11 write_done VDD VSS baril_control_nand2 wn=0.64u wp=0.42u

* The last stage drives both flip-flop resets, the sense-enable gate and done_b.
* Series NMOS at 0.84 um pull down like a 0.42 um inverter.
XCHEND chain6 write_done done_b_chain VDD VSS baril_control_nand2 wn=0.84u wp=0.42u
XDONE done_b_chain done VDD VSS baril_control_inv wn=0.74u wp=1.12u
XDONEB done done_b VDD VSS baril_control_inv wn=0.42u wp=0.64u

* Word-line enable
* WLEN drives the four high predecoder gates, 2 um of gate each.
* In a read the word line is ended from chain4, so that it falls with SAE and the bitlines stop
* near their differential at SAE instead of running on to a full swing that precharge must restore.
* Series NMOS at 1.2 um keep the rising edge of WLEN as fast as the former NAND2.
XWLS chain4 read read_stop_b VDD VSS baril_control_nand2 wn=0.64u wp=0.42u
XWL1 start done_b read_stop_b wlen_b VDD VSS baril_control_nand3 wn=1.2u wp=0.64u
XWL2 wlen_b WLEN VDD VSS baril_control_inv wn=1.0u wp=1.5u

* Release chain
* Holds WP and then PCB past the fall of the access pulse. WP must outlast the word line,
* which falls four decoder stages after WLEN, and precharge must come back after WP.
XRL1 run release1 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL2 release1 release2 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL3 release2 release3 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL4 release3 release4 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL5 release4 release5 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL6 release5 release6 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL7 release6 release7 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL8 release7 release8 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL9 release8 release9 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL10 release9 release10 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL11 release10 release11 VDD VSS baril_control_inv wn=0.3u wp=0.45u
XRL12 release11 release12 VDD VSS baril_control_inv wn=0.3u wp=0.45u

* Write pulse, from the word-line start until release6
XWP1 start release6 wp_hold_b VDD VSS baril_control_nor2 wn=0.42u wp=1.0u
XWP2 wp_hold_b read wp_int VDD VSS baril_control_nor2 wn=0.42u wp=1.0u
XWP3 wp_int wp_b VDD VSS baril_control_inv wn=0.74u wp=1.12u
* 16 write drivers load WP with about 6 fF each plus 12 fF of wire, a fanout near 6.
XWP4 wp_b WP VDD VSS baril_control_inv wn=2.4u wp=4.0u

* Precharge release, from the access pulse until release12
* Two stages only, so PCB rises ahead of WLEN.
XPC1 run release12 pcb_b VDD VSS baril_control_nor2 wn=0.74u wp=2.0u
* 16 precharge units of 1.6 um PMOS gate and 12 fF of wire make about 50 fF.
XPC2 pcb_b PCB VDD VSS baril_control_inv wn=2.0u wp=3.5u

* Sense enable
* A set-reset latch set by done during a read and cleared while CLK is low, so SAE stays
* high long after done has fallen and drops well before the next rising edge.
XSE1 done read sae_set_b VDD VSS baril_control_nand2 wn=0.64u wp=0.42u
XSE2 sae_set_b sae_hold_b sae_hold VDD VSS baril_control_nand2 wn=0.84u wp=0.84u
XSE3 ck sae_hold sae_hold_b VDD VSS baril_control_nand2 wn=0.64u wp=0.42u
XSE4 sae_hold sae_b VDD VSS baril_control_inv wn=1.1u wp=1.8u
* Sixteen StrongARM tails and resets (1.7 um of gate each) and 12 fF of wire make about 55 fF.
XSE5 sae_b SAE VDD VSS baril_control_inv wn=3.0u wp=4.5u

.ends baril_control
