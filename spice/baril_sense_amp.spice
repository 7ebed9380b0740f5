* baril_sense_amp: StrongARM latch, NAND set-reset latch and Q buffer

.subckt baril_sense_amp BL BLB SAE Q VDD VSS

* The tail is kept weak so that the tail node stays up and the input pair, whose gates sit
* at VDDARRAY in a read, runs at a low gate drive and a high gm/ID. The latch NMOS pair's offset
* reaches the input divided by the gain that the pair builds before the latch conducts, and that
* gain follows gm/ID. The weak tail costs about 0.2 ns of decision time at slow, which the
* access time can spare.
XTAIL tail SAE VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Input pair, four repeated 1.3 um x 0.2 um devices a side (1.04 um2). The kit draws its
* width and length errors once per instance, so splitting the device averages them. The short
* length raises W/L at the same area, which lowers the gate drive at the tail current and
* raises the gain ahead of the latch. The area stays put because the tail node swings in every
* read and charges the pair's gate-channel capacitance from VDD. A 1.5/0.26 um pair cost 12 uA
* of active current.
XINA1 sidea BL tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINA2 sidea BL tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINA3 sidea BL tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINA4 sidea BL tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINB1 sideb BLB tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINB2 sideb BLB tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINB3 sideb BLB tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u
XINB4 sideb BLB tail VSS sg13_lv_nmos w=1.3u l=0.2u ng=1 ad=0.247p as=0.247p pd=1.68u ps=1.68u

* Cross-coupled pairs. The NMOS pair's threshold mismatch is the largest share of the offset,
* so it gets two 1.2 um x 0.3 um instances a side (0.72 um2). That length gave the least offset:
* at 0.2 um the length error weighs more, and at 0.5 um the lower threshold lets the pair conduct
* earlier, with less gain ahead of it.
XLNA1 outa outb sidea VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.228p as=0.228p pd=1.58u ps=1.58u
XLNA2 outa outb sidea VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.228p as=0.228p pd=1.58u ps=1.58u
XLNB1 outb outa sideb VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.228p as=0.228p pd=1.58u ps=1.58u
XLNB2 outb outa sideb VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.228p as=0.228p pd=1.58u ps=1.58u
* The PMOS pair is one 1.0 um x 0.26 um instance a side. Its gates start at VDD, so it conducts
* only once outa or outb has fallen a threshold, late in the decision, and its mismatch weighs
* little: a second instance a side took 4 % off the sigma and cost 3.3 uA of active current,
* because every read charges its gate and drain capacitance on outa and outb from VDD.
XLPA outa outb VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLPB outb outa VDD VDD sg13_lv_pmos w=1.0u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Reset while SAE is low. Minimum width, because these gates load SAE in all 16 columns.
XRSA outa SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRSB outb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRIA sidea SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRIB sideb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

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
* XSBP2 is twice as wide, so the latch wakes with Q low when VDD returns. A balanced latch stayed at its
* metastable point in simulation, 0.63 V on both sides and 69 uA a bit.
XSBP2 holdb hold VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* Q buffer, sized for one standard-cell input and 10 fF of wire
XB1N qbar hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1P qbar hold VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XB2N Q qbar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB2P Q qbar VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

.ends baril_sense_amp
