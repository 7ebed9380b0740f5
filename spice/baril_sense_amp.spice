* baril_sense_amp: StrongARM latch, NAND set-reset latch and Q buffer

.subckt baril_sense_amp BL BLB SAE Q VDD VSS

* The tail is kept narrow so that the tail node stays up and the input pair, whose gates
* sit near VDDARRAY, runs at a lower gate drive. gm/ID is 1.7 /V at VGS = 1.2 V and 5.3 /V
* at 0.7 V (tables/gmid_nmos_typical.csv, L = 0.26 um), and the NMOS latch offset referred
* to the input falls with it (0.96 at 1.0 um, 0.85 at 0.6 um). 136 mV still resolves to Q
* in 0.66 ns at the slow corner.
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Input pair, four repeated 1.5 um x 0.26 um devices a side (1.56 um2). The kit draws its
* width and length errors once per instance, so splitting the device averages them.
XINA1 sidea BL tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINA2 sidea BL tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINA3 sidea BL tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINA4 sidea BL tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINB1 sideb BLB tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINB2 sideb BLB tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINB3 sideb BLB tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XINB4 sideb BLB tail VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u

* Cross-coupled pairs. The NMOS pair refers its offset to the input with a gain near one,
* so it gets two 1.5 um x 0.3 um instances a side (0.9 um2). The PMOS pair refers at about
* a third and stays single at 0.31 um2.
XLNA1 outa outb sidea VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XLNA2 outa outb sidea VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XLNB1 outb outa sideb VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XLNB2 outb outa sideb VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 ad=0.285p as=0.285p pd=1.88u ps=1.88u
XLPA outa outb VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XLPB outb outa VDD VDD sg13_lv_pmos w=1.2u l=0.26u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* reset while SAE is low
XRSA outa SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRSB outb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRIA sidea SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRIB sideb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Set-reset latch. outa falls when BL is above BLB and sets hold high, which reads as a 1.
* The latch outputs sit at the bottom of each NAND stack, so that their gate load is the
* same whichever state the latch holds. With them on top the load followed the stored bit
* and skewed the amplifier decision toward it.
XSAN1 hold holdb seta VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.38u
XSAN2 seta outa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.38u ps=1.88u
XSAP1 hold outa VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XSAP2 hold holdb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XSBN1 holdb hold setb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.38u
XSBN2 setb outb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.114p as=0.204p pd=0.38u ps=1.88u
XSBP1 holdb outb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XSBP2 holdb hold VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* Q buffer, sized for one standard-cell input and 10 fF of wire
XB1N qbar hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P qbar hold VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XB2N Q qbar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2P Q qbar VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

.ends baril_sense_amp
