* baril_row_decoder: 4-to-16 row decoder and word-line drivers, sg13_lv
.subckt baril_row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS

* Gates
* Junctions follow the kit's cells: 0.34 um of diffusion beside every gate.
.subckt baril_row_decoder_inv A Y VDD VSS wn=0.42u wp=0.64u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
.ends baril_row_decoder_inv

.subckt baril_row_decoder_nand2 A B Y VDD VSS wn=0.74u wpa=0.5u wpb=0.5u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XPA Y A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ad={wpa*0.34e-6} as={wpa*0.34e-6} pd={2*wpa+0.68e-6} ps={2*wpa+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wpb} l=0.13u ad={wpb*0.34e-6} as={wpb*0.34e-6} pd={2*wpb+0.68e-6} ps={2*wpb+0.68e-6}
.ends baril_row_decoder_nand2

.subckt baril_row_decoder_nand3 A B C Y VDD VSS wn=1.0u wp=0.42u wpc=0.42u
XNA Y A mid1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNB mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XNC mid2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*wn+0.68e-6} ps={2*wn+0.68e-6}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*wp+0.68e-6} ps={2*wp+0.68e-6}
XPC Y C VDD VDD sg13_lv_pmos w={wpc} l=0.13u ad={wpc*0.34e-6} as={wpc*0.34e-6} pd={2*wpc+0.68e-6} ps={2*wpc+0.68e-6}
.ends baril_row_decoder_nand3

* Address true and complement
* Each literal drives two predecoder inputs over a short wire, so minimum inverters are enough.
XA0N A0 a0n VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA0P a0n a0p VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA1N A1 a1n VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA1P a1n a1p VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA2N A2 a2n VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA2P a2n a2p VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA3N A3 a3n VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u
XA3P a3n a3p VDD VSS baril_row_decoder_inv wn=0.42u wp=0.64u

* Low predecoder, A1 A0
* Series NMOS at 0.74 um, so the stack pulls down like a 0.37 um inverter into the 3 fF of the next stage.
XL0 a1n a0n low0n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.42u wpb=0.42u
XL1 a1n a0p low1n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.42u wpb=0.42u
XL2 a1p a0n low2n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.42u wpb=0.42u
XL3 a1p a0p low3n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.42u wpb=0.42u

* Low predecode lines drive four row gates (about 8 fF) and 40 um of wire, hence 0.74/1.5 um
XLB0 low0n low0 VDD VSS baril_row_decoder_inv wn=0.74u wp=1.5u
XLB1 low1n low1 VDD VSS baril_row_decoder_inv wn=0.74u wp=1.5u
XLB2 low2n low2 VDD VSS baril_row_decoder_inv wn=0.74u wp=1.5u
XLB3 low3n low3 VDD VSS baril_row_decoder_inv wn=0.74u wp=1.5u

* High predecoder, A3 A2 and WLEN
* WLEN enters here, so every word line stays at VSS whenever WLEN is low.
* Three NMOS in series at 1.0 um pull down like a 0.33 um inverter.
* The end of the word-line pulse runs through the WLEN pull-up here, the buffer NMOS, the
* high-input pull-up of the row gate and the driver NMOS, so those four are widened. The word
* line then falls 245 ps after WLEN at typical and rises 274 ps after it. The address
* pull-ups switch only between accesses and stay small.
XH0 a3n a2n WLEN high0n VDD VSS baril_row_decoder_nand3 wn=1.0u wp=0.42u wpc=1.0u
XH1 a3n a2p WLEN high1n VDD VSS baril_row_decoder_nand3 wn=1.0u wp=0.42u wpc=1.0u
XH2 a3p a2n WLEN high2n VDD VSS baril_row_decoder_nand3 wn=1.0u wp=0.42u wpc=1.0u
XH3 a3p a2p WLEN high3n VDD VSS baril_row_decoder_nand3 wn=1.0u wp=0.42u wpc=1.0u

XHB0 high0n high0 VDD VSS baril_row_decoder_inv wn=1.0u wp=2.0u
XHB1 high1n high1 VDD VSS baril_row_decoder_inv wn=1.0u wp=2.0u
XHB2 high2n high2 VDD VSS baril_row_decoder_inv wn=1.0u wp=2.0u
XHB3 high3n high3 VDD VSS baril_row_decoder_inv wn=1.0u wp=2.0u

* Predecode wire
* Estimated wire load, 40 um of Metal2 along the 16 rows at 0.2 fF/um.
CLW0 low0 VSS 8f
CLW1 low1 VSS 8f
CLW2 low2 VSS 8f
CLW3 low3 VSS 8f
CHW0 high0 VSS 8f
CHW1 high1 VSS 8f
CHW2 high2 VSS 8f
CHW3 high3 VSS 8f

* Row gates, word line r = 4 x high + low
* The NAND2 drives only its own driver (about 5 fF), so 0.74 um series NMOS suffice.
XR0 low0 high0 wl0n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR1 low1 high0 wl1n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR2 low2 high0 wl2n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR3 low3 high0 wl3n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR4 low0 high1 wl4n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR5 low1 high1 wl5n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR6 low2 high1 wl6n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR7 low3 high1 wl7n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR8 low0 high2 wl8n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR9 low1 high2 wl9n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR10 low2 high2 wl10n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR11 low3 high2 wl11n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR12 low0 high3 wl12n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR13 low1 high3 wl13n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR14 low2 high3 wl14n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u
XR15 low3 high3 wl15n VDD VSS baril_row_decoder_nand2 wn=0.74u wpa=0.5u wpb=1.0u

* Word-line drivers
* 16 access gates of 0.26 um plus 10 fF of wire make about 16 fF, a fanout near 4.
XD0 wl0n WL0 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD1 wl1n WL1 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD2 wl2n WL2 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD3 wl3n WL3 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD4 wl4n WL4 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD5 wl5n WL5 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD6 wl6n WL6 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD7 wl7n WL7 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD8 wl8n WL8 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD9 wl9n WL9 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD10 wl10n WL10 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD11 wl11n WL11 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD12 wl12n WL12 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD13 wl13n WL13 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD14 wl14n WL14 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u
XD15 wl15n WL15 VDD VSS baril_row_decoder_inv wn=1.2u wp=2.0u

.ends baril_row_decoder
