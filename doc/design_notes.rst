Design notes
============

BARIL keeps its 256 cells in retention by lifting the pull-down sources (VVSS) to 40 mV times a 4-bit code
with a class-AB follower, and ties VVSS to ground with a footer in active mode. These notes give the reason
for each block as it stands, then one short note for every design failure we met, and the run times of the
benches. Earlier versions of this file logged five design passes (first circuit, second circuit, third,
fourth and fifth pass) one after the other, and git keeps them.

Every figure names its run. A tag such as (startup, slow, extracted, fifth pass) stands for ``signoff sim
signoff/baril.toml startup --corner slow`` made in the fifth pass. "Schematic" means every block from its
netlist, "extracted" means the follower, ladder and footer simulated from their extracted layout (capacitance
only) with the other blocks as schematics, and "model" is the Python model. signoff's own table calls an
extracted macro run "on the schematic", because the other cells have no layout. "CI" is ``.ci/run`` on a clean
clone of the commit named beside it. CI has not run on the present netlist. CI of cca3f31 passed in 6,369 s,
with two PMOS instances a side in the sense amplifier and no wire on the access bench's Q outputs. Figures
come from single-bench runs tagged "this pass" (the eighth), "ninth pass" or "tenth pass", and from the
finished runs of the spec step of CI of c9151cd, the netlist of cca3f31, which passed its 23 rows in
6,637 s. "Present follower" marks runs on the present follower made before the last sense-amplifier change,
of benches that hold no sense amplifier. A scratch deck is an
ngspice deck run by hand and not kept. Wall times are of one core unless a note says otherwise.


Blocks
------

Bitcell
~~~~~~~

baril_bitcell is a 6T cell on sg13_lv. The pull-downs are 0.40 um wide and the access devices 0.26 um
(cell ratio 1.54), both at minimum length. The pull-ups are 0.15 um wide and 0.26 um long. The NMOS bodies
sit on VSS and the pull-down sources on VVSS, so lifting VVSS back-biases the pull-downs, shrinks the
drain-source voltage of every off device and puts a negative gate-source voltage on the access devices.
Junction areas follow a mirrored cell whose bitline and rail contacts are shared. They depend on width and
strip length only, so the longer pull-ups keep the figures of the minimum-length ones.

With minimum-length pull-ups one cell leaked 7.45 nA into VVSS at 0 V and 2.40 nA at 0.52 V at fast,
nearly all of it in the off pull-up (column scratch deck, fast, schematic, first circuit). The lifted rail
relieves the pull-up only through DIBL.

Pull-up length
   R16 kept the pull-up at minimum length, because on its own it could not bring retention under the
   1.5 uA stretch row. R26 asks for it again as part of cutting the retention overhead, and we chose 0.26 um
   from tables/ioff_*.csv. An sg13_lv PMOS leaks less as it gets longer, while an NMOS leaks more up to
   0.5 um, so only the pull-ups were lengthened. At fast a 0.15 um pull-up leaks 0.43 nA at 0.26 um
   against 2.26 nA at 0.13 um, so each cell's off pull-up costs 1.83 nA less at full drain voltage.
   Going on to 0.5 um would save only another 0.19 nA a cell and would cost read margin at fast.

   In the cell the lifted rail has already taken part of that: one cell draws 1.60 nA from VDDARRAY at
   0.52 V on VVSS against 2.54 nA with the minimum pull-ups (one-cell scratch deck, fast, 1.32 V, 125 C,
   schematic), about 0.24 uA over the array at code 13.

   The longer pull-up halves the drive that a write must overcome (pull-up to access ratio 0.29 against
   0.58) and costs some read and hold margin, most at fast. The table gives, at each corner's own supply
   and temperature, the hold and read margins of the butterfly (loop broken as in tools/hold_margin.py,
   VVSS at 0 V, bitlines at the supply) and the bitline level at which a write flips the cell (word line
   and the other bitline at the supply, so a higher level is an easier write). Over mismatch seeds 1 to 5
   the worst read margin is 111.6 mV at fast (171.4 mV with the minimum pull-ups), and the worst write
   level is 303 mV at sf (236 mV). These are scratch decks on the nominal models, schematic.

   =======  ===================  ===================  =====================
   Corner   hold margin (mV)     read margin (mV)     write flips at (mV)
   =======  ===================  ===================  =====================
   typical  470.7 (482.2)        218.2 (240.2)        471 (382)
   slow     486.9 (482.6)        253.7 (249.3)        325 (281)
   fast     419.8 (449.3)        133.0 (189.8)        651 (505)
   sf       468.9 (462.9)        252.2 (262.8)        321 (244)
   fs       374.6 (395.7)        142.1 (168.2)        489 (413)
   =======  ===================  ===================  =====================

   Figures in parentheses are of the 0.13 um pull-ups.

   Every access row is met with the 0.26 um pull-ups (access at each corner, core extracted; see the
   sense amplifier for the present figures).

One cell keeps 181.4 mV of hold margin at code 15 and 125 C (194.2 mV at -40 C), and 168.6 to 179.6 mV
over mismatch seeds 1 to 5 of that cell at 125 C (make hold_margin, typical, 1.08 V, schematic, 0.26 um
pull-ups, tools/hold_margin.csv). The minimum pull-ups gave 180.0 mV and 167.6 to 177.9 mV there. The
longer pull-ups cost 16 mV at code 0 (395.1 against 411.5 mV, 125 C) and almost nothing from code 9 up,
where the lifted rail sets the margin. Extending that sweep past code 15, the minimum-length cell held
until VVSS was about 0.92 to 0.96 V (hold-margin deck, typical, schematic, third pass), about 0.3 V above
the ladder's range.

Array
~~~~~

tools/gen_array.py types out baril_array: 16 by 16 cells named XC<row>_<column>, with estimated wire loads
at 0.20 fF/um (bitlines 38.8 um, each word line and row VVSS rail 41.6 um, the VVSS spine 28.8 um). The
same script writes benches/array_checkerboard.inc, which places the checkerboard by ``.ic`` on each cell's
high node only, so the low node settles at whatever level VVSS has, and benches/array_checkerboard_op.inc,
which hands both storage nodes to an operating point as nodesets. VVSS carries 0.59 to 0.62 pF in the
stability deck (stability, typical and sf, schematic, second circuit).

Precharge
~~~~~~~~~

baril_precharge is two 0.6 um PMOS and a 0.4 um equaliser on VDDARRAY, so the bitlines stay at VDDARRAY in
retention and their leakage is counted in the retention current. A bitline carries 19.4 fF at typical,
7.1 fF of it from the sense amplifier (column scratch deck, typical, schematic, first circuit). Precharge
draws 26.9 uA of the active current at typical (access, typical, schematic, second circuit, run acc_typ2).

Write driver
~~~~~~~~~~~~

baril_write_driver holds the data in a master-slave flip-flop clocked by DCLK, which control pulses only in
write cycles. Both data gates are ANDed with WP, so outside a write every bitline sees two off devices in
series to VSS. The stack devices are 0.8 um. At 1.0 um the stacks leaked 50 nA in all at fast, and at
0.6 um a write took 486 ps at slow. At 0.8 um they leak 40 nA and write in 398 ps (column scratch deck,
schematic, first circuit). The bitline path draws 0.045 uA at fast and code 13 (make retention_sweep
CORNER=fast, extracted, fifth pass).

Sense amplifier
~~~~~~~~~~~~~~~

baril_sense_amp is a StrongARM latch into a NAND set-reset latch and a Q buffer. In a read the bitline on the
cell's high side stays at VDDARRAY, so the input pair's gates sit there, where its gate drive is highest and
the gain it builds ahead of the latch lowest. The latch pairs then set most of the offset: with mismatch on
one group alone the earlier amplifier gave 11.4 mV of sigma at fast for the NMOS cross pair, 4.8 mV for the
PMOS pair and 4.3 mV for the input pair (offset deck with one device group's mismatch at a time, fast, seeds
1 to 30, schematic). So the tail is weak (0.3/0.26 um) and the input pair is four repeated 1.3/0.2 um
devices a side, which raise that gain at the 1.04 um2 of the earlier 1.0/0.26 um pair, because every read
charges the pair's gate-channel capacitance from VDD. The kit draws width and length errors once per
instance, so each pair is split. The NMOS cross pair is two 1.2/0.3 um instances a side (0.72 um2), the
length with the least offset (0.2 um gave 13.3 mV and 0.5 um 14.3 mV at fast against 11.8 mV, same deck),
and the PMOS pair one 1.0/0.26 um instance a side, which conducts only late in the decision. The set-reset
latch outputs sit at the bottom of the NAND stacks, so their load does not follow the stored bit.

The offset bench (benches/sense_offset.sp) applies its input as a read does. Precharge stays off, both
bitlines start at VDDARRAY, one is discharged by a test current for 0.4 ns and the other stays at VDDARRAY.
SAE comes from a kit buffer loaded with 40 fF, like the macro's SAE net, and the set-reset latch starts
holding a 0. The difference where Q turns is found by bisection to about 0.1 mV. The sigma over seeds 1 to
30 is 6.62 mV at typical, 5.89 mV at slow, 7.98 mV at fast, 5.98 mV at sf and 7.46 mV at
fs, and 8.18 mV over 300 seeds at typical (``signoff sim signoff/baril.toml sense_offset --corner NAME``
and make offset300, tables/sense_offset_300.csv, schematic, tenth pass). With nominal devices the latch's
last state moves the threshold by 0.58 mV either way (the offset deck of tests/test_sense_offset.py, typical,
tenth pass).

When VDD came back after a retention hold, every set-reset latch sat at its metastable point (0.63 V on hold
and holdb) and the sense amplifiers drew 1.1 mA until the first read (retention deck at fast with the VDD
edges and a probe on each block, schematic, seventh pass). A noiseless, matched latch has no reason to leave
that point in simulation, so XSBP2 is twice as wide and the latch wakes with Q low. With VDD at 0 V each input
gate leaks 4.78 nA from its held bitline at fast (one amplifier, operating point, ff, 1.32 V, 125 C,
schematic). With this amplifier and each Q on one standard-cell input and 10 fF of wire, the access bench
read every word back with 1.436 ns and 176.69 uA at typical, 2.356 ns at slow and 125 C (2.298 ns at
-40 C) and 229.4 mV of bitline differential at sf, and the amplifiers draw 52.59 uA of the active current
at typical (access at each corner's own supply and temperature, core extracted, tenth pass). Every corner
read every word back; the smallest differentials elsewhere are 265.1 mV at slow and 291.9 to 303.6 mV at
typical, fast and fs, and at sf and 125 C, a point outside the corner's own, 206.4 mV (access --corner sf
--at temp=125, tenth pass).

Row decoder
~~~~~~~~~~~

baril_row_decoder is two 2-to-4 predecoders, a NAND2 row gate and a two-stage word-line driver for 16
access gates and the wire. WLEN enters the high predecoder, so every word line stays at VSS while WLEN is
low. The four devices on the falling path of a word line are widened, so the word line ends no later than
WLEN. It draws 10.9 uA at typical (acc_typ2).

Word-line clamps
~~~~~~~~~~~~~~~~

baril_wl_clamp puts one 1.2 um NMOS from each word line to VSS, gated from REG_EN through two inverters on
VDDARRAY. While REG_EN is high the clamps hold the word lines at VSS with the drivers unpowered, so the
system may switch VDD off once retention is reported. The clamps are sized like the driver's NMOS. They do
not overpower a driver that is on: a word line driven high against a clamp settles at 0.91 V at fast and
0.34 V at slow (scratch operating-point deck, schematic, seventh pass). So the clamps rely on WLEN staying low
while VDD ramps, and the retention bench prints the highest word line from the clock stop to the wake edge
(wl_peak_mv). In the first run with VDD switched off it stayed at 0 V (retention deck at fast, forced code
13, schematic, seventh pass). Outside retention the clamps only add drain capacitance to the word lines. The
read access at slow moved from 2.096 to 2.085 ns (access, slow, schematic, seventh pass).

With VDD at 0 V the bitlines stay at VDDARRAY through precharge, and each sense amplifier's input pair then
has the full VDDARRAY across its gate oxide onto an unpowered channel. That gate leakage (4.78 nA a bitline
at fast, see the sense amplifier) is paid by VDDARRAY and appears in the precharge branch of the retention
bench, and the every-supply figure counts VDD's negative draw as zero.

Control
~~~~~~~

baril_control samples CEN, WEN and A in flip-flops on CLK. The access flip-flop stores NOT CEN, so its output
is the access pulse until the delay chain clears it. The word line starts two stages after the pulse, once
precharge has been released, and PCB is a NOR and one large inverter, so it rises ahead of WLEN. Six
minimum-length inverters fire SAE. Such stages slow 2.25 times from fast to slow, close to the cell's read
current (2.4 times), where 0.26 um stages slow only 1.45 times and no stage count suits both ends (scratch
deck with one real column, schematic, first circuit). In a read the word line ends from the fourth stage, so
it falls about when SAE rises and the bitlines do not run on to a full swing. A write ends six stage delays
later (XCH7 to XCH11 and XWRDONE), because at sf the read timing is too short for a write. A release chain
holds WP and then PCB past the pulse. SAE is held by a set-reset latch and cleared while CLK is low. DCLK
pulses only in write cycles, to save the clock power of the sixteen data flip-flops. Every input flip-flop
takes its pin through two inverters, so that WEN and A drive gates only. A pin held high by the always-on
domain would otherwise feed the VDD n-well through the pass gate's diffusion while VDD is off.

The access bench writes each of the 16 words and reads it back, successive words complementary in pairs
(0x0000, 0xFFFF, 0x1111, 0xEEEE and on), then a write and read back to back, then reads every word again
(tools/stimulus.py). Its active current holds for that data only. A sequence in which every write flips all
16 cells of its word and every read turns all 16 Q outputs draws more than the 180 uA limit at typical
(design review R46); we have not run it. In acc_typ2 control drew 58.8 uA and the write drivers 23.2 uA, so
the design budget of 160 uA is not met.

Ladder and selector
~~~~~~~~~~~~~~~~~~~

tools/gen_ladder.py types out baril_ladder: fifteen rhigh segments of 0.5/30.6 um (100 kOhm at 25 C), so
0.60 V on VLADDER gives 40 mV taps and 0.4 uA. A four-level transmission-gate tree, TRIM0 at the taps, picks
one tap. Its complements are made on VDDARRAY, and its devices are minimum because the tree carries only
leakage. The ladder draws 0.4006 uA at typical (CI, extracted). Its current follows the resistor corner,
not the MOS corner: 0.675 uA at fast and 0.277 uA at slow with R and C at the MOS corner's own section
(regulator, schematic, second circuit), and 0.406 uA at ff with wcs and 0.461 uA at ss with bcs
(make crossings, extracted, sixth pass). At slow the selector adds about 2 MOhm in series with the
reference ramp (startup, slow, schematic, first circuit).

Outside retention the chain is cut from its feed. XSW, a 10/0.13 um sg13_lv PMOS in four 2.5 um fingers,
sits between VLADDER and the top of the chain (tap15) with FOOT_EN on its gate, so with FOOT_EN high the
chain drains to VSS through its bottom segment and every tap, the selector and VREF rest at 0 V. Before the
switch the ladder drew 0.77 uA at typical in standby (R30). A PMOS at the top conducts with FOOT_EN low
without an inverter. Its well is its own on VLADDER, 1.88 um from the selector's VDDARRAY well (NW.b1 asks
for 1.8 um), because with its bulk at VDDARRAY the body effect would keep 0.6 V from turning it on. At
0.4 uA it has 2.23 kOhm at ss and -40 C, which moves code 13 by 0.76 mV, and with 1.32 V on the gate it
passes 0.79 nA at ff and 125 C (scratch deck, schematic, one device with 0.6 V on source and bulk).

The regulator bench ends with a standby phase (REG_EN low, FOOT_EN high) and prints ladder_idle_ua, the
VLADDER draw over the last microsecond of it. A negative value is current into VLADDER, the switch's gate
leakage from FOOT_EN, which outweighs its off current below 125 C. Over the supply and temperature sweep
the standby draw stays within -4.2e-6 and 6.9e-4 uA at fast and within -3.4e-8 and 6.4e-4 uA at typical,
always largest at 125 C, and the VVSS error is at most 6.89 mV at fast and 5.62 mV at typical (regulator,
core extracted, seventh pass). The ladder_idle row allows 0.02 uA either way.

Follower (baril_vreg)
~~~~~~~~~~~~~~~~~~~~~

The follower is a complementary-input class-AB stage in unity feedback, whose output devices drive VVSS
directly. It is off, with its outputs parked, while REG_EN is low.

Input stage
   Both pairs are 2/4 um devices in weak inversion (8 um2 each, drawn as 1/4 um halves), long for their low
   threshold and large for matching. The PMOS pair has its own well. A 45 nA tail (XPT) feeds the PMOS
   pair, and the tail switch XPS moves it to the NMOS pair once VREF passes VSW, so the total gm stays about
   constant where both pairs conduct. The NMOS tail mirror is three equal 0.5/4 um units, two as the diode
   and one as the output, long and narrow so that NT stays above 4 kT/q at 125 C. The NMOS pair then runs
   at half the tail at every corner and leaves the summing sources room. A narrower copy of one diode does
   not hold its ratio (see Phase margin at fast MOS, cold).

Summing mirror
   XPC1 and XPC2 (8/4 um) source 40 nA each. Their mismatch reaches the input multiplied by the ratio of
   their current to an NMOS input device's, so they are four times the area of the first 4/2 um sources.
   XNC1 and XNC2 carry XPC1's 40 nA plus the PMOS pair's current, two to three times an input device's, so
   their threshold error reaches the input multiplied by that ratio. A follower-only scratch deck with the
   kit's mismatch switched on one group at a time showed it: for the third pass's follower at typical, 125 C
   and code 0, all devices gave a sigma of 396 mV at VVSS and the summing mirror alone 284 mV, while no other
   group gave more than 2.4 mV at code 0 or 13 (fourth pass). Each half is now twelve 3.6/0.13 um segments in
   series (5.6 um2). The stack keeps the short-channel threshold, whose gate voltage leaves the cascodes XNK1
   and XNK2 their drain headroom at 125 C. A long mirror (4/3 um) left B1 at 12 mV at fast, 1.32 V and 125 C,
   ran in triode and stood VVSS 50 mV above its code (scratch runs, schematic, fourth pass).

Class-AB control and output
   XAP and XAN form the floating class-AB source with its replicas (XDN1A, XDN1B, XDN2, XDP1, XDP2), and
   XFP1 alone carries the a1 branch into B1. The output devices XOP, XON1 and XON2 are 1.2/0.13 um, eight
   times the replicas, so the output pole stays well above the unity-gain frequency at light load. Two NMOS
   outputs sink the array's code-0 leakage at fast. Each gate has 0.115 pF of Miller capacitance, which sets
   the crossover below the poles of the folded stage at fast MOS and -40 C. 0.135 pF took the start-up at
   slow to 5.91 us on the schematic.

Bias
   The bias is a weak-inversion beta multiplier. XBN1 (0.5/8 um) and XBN2 (eight times XBN1) are long so
   that BN sits above 4 kT/q when hot, and the resistor is 1.3 MOhm (XRB1) plus 2.6 MOhm (XRB2) of rhigh.
   Its current scales as T/R: 21.6 nA at typical, 13.4 nA at slow and 55.1 nA at fast (regulator,
   schematic, second circuit). XNFP and XTD are half of XBN1 by length, because a narrower copy ran at 0.40 to
   0.84 of it over the corners. A start-up kick (XSK) feeds BN until the core's own current lifts S and
   turns it off. The regulator and startup decks read the bias as the voltage across the bias resistor over
   a replica of it, so that it survives extraction.

Entry boost
   From REG_EN rising, XBST shorts XRB2 and the whole bias runs at three times its current, so the follower
   slews VVSS to its code inside the 5 us start-up bound. XTD drains the 0.2 pF timer node TB with a copy of
   the bias, so the boost lasts longer where the bias is weak, and the branch draws nothing once TB is at
   VSS. XTS holds the drain off until the kick has ended. XBST is 0.5 um long, which R33 of the design
   review found leaks more than a minimum-length device.

Footer hand-over clamp
   HOLD is FOOT_EN. While the footer holds VVSS at VSS the output NMOS has no drain voltage, so the loop
   winds GP down on its own offset and XOP then drives into the footer, which lifted VVSS at the hand-over
   (see the note on overshoot below). XHS and XHC clamp GP one PMOS diode below VDDARRAY while HOLD is
   high. XOP then passes a quarter of the clamp current (XHC is four times XOP), and GP starts near its
   working level when the footer lets go.

Off state
   XGP and XGN park GP and GN, and XOFP and XOFN park VFP and VFN, so XAP and XAN are off at once and no
   current crosses between the parked gates in active mode.

Figures
   Follower and bias draw 0.822 uA at fast and code 13 (make retention_sweep CORNER=fast, core extracted,
   this pass). The regulator bench reads 6.25 mV at worst over the nine typical points (-40 C, 1.08 V) and
   5.19 to 6.19 mV at the five corners, the start-up settles within 2.96 us at slow, 1.11 us at typical and
   0.54 us at fast with at most 5.82 mV of overshoot, and the phase margin is 60.81 degrees at typical,
   56.30 at slow, 62.59 at fast, 55.89 at sf and 60.84 at fs (regulator, startup and stability at each
   corner, core extracted, present follower).

The phase margin at both supply and temperature ends of each MOS corner, with its own resistors and
capacitors (make phase_margin_extremes, core extracted), worst over codes and loads, in degrees:

=======  ==============  ==============  ==============  ==============
Devices  1.08 V, -40 C   1.32 V, -40 C   1.08 V, 125 C   1.32 V, 125 C
=======  ==============  ==============  ==============  ==============
typical  55.65           63.82           58.85           62.95
slow     56.30           66.58           60.89           65.81
fast     53.89 (code 8)  60.48           61.14           62.59
=======  ==============  ==============  ==============  ==============

The table comes from make phase_margin_extremes on the present follower with 2 us of settling after each
code step. That bench could not settle slow at 1.08 V and -40 C, which is the locked slow corner, and that
figure comes from ``signoff sim signoff/baril.toml stability --corner slow -j 1`` with the present 4 us
(17.6 minutes). The sense amplifiers, changed since, are not in the stability deck. Extraction costs the
follower 6 to 7 degrees at every corner, from the 15 to 50 fF that every follower net gains.

Footer
~~~~~~

baril_footer is a 20 um sg13_lv NMOS at minimum length in ten 2 um fingers, with its gate driver on
VDDARRAY. Minimum length leaks least per um for sg13_lv NMOS. Its off current is the footer branch of the
retention current, 0.087 uA at fast and code 13 (make retention_sweep CORNER=fast, extracted, fifth pass).

Retention core
~~~~~~~~~~~~~~

baril_retention_core joins the ladder, the follower and the footer. The selected tap reaches the follower
input through XRRAMP (1 MOhm of rhigh) onto XCRAMP (0.1 pF). XHOLD holds the follower input at VSS while
FOOT_EN is high, so the loop is balanced at the hand-over, and the input rises with that RC once FOOT_EN
falls. XCRAMP stays at 0.1 pF because at slow the selector adds about 2 MOhm, and 0.5 pF gave a ramp that
alone missed the start-up bound.

signoff/baril_retention_core.toml (kind analog) judges DRC, LVS and one row on the drawn cells alone.
layout/retention_core_hold.sp holds code 13 on the core with the array replaced by its 1.9 uA leakage and
0.36 pF of cap_cmim, and core_vvss_error is 4.20 mV at fast, 0.72 mV at typical and 0.60 mV at slow (CI,
extracted). Its planted fault (tests/faults/footer_source_uncontacted.patch) is caught by LVS.

Sequencer
~~~~~~~~~

rtl/baril_sequencer.sv makes CEN from the request through one gate enabled by the registered ready bit,
so CEN, WEN, A and D come from one processor edge (R1). On a retention request REG_EN rises one edge later
with the footer still on, and FOOT_EN falls BIAS_CYCLES = 16 edges after that. At wake both change on one
edge, and accesses resume 8 cycles later. After reset FOOT_EN is high and REG_EN low.

The wait covers the bias start-up many times. At slow the bias reached 90 % of its boosted level 3.2 ns
(-40 C) and 3.4 ns (125 C) after REG_EN crossed half supply, and after the first 14 ns it never fell below
0.98 of that level (scratch deck of the core alone, slow, schematic, second circuit). 16 cycles are 160 ns,
about 47 times that, where the first circuit's 64 cycles cost 128 clock edges in every written retention
run.

Yosys maps the sequencer to 61 sg13g2_stdcell cells (tools/synth_sequencer.tcl, second circuit). The Icarus
bench (tb/baril_sequencer_tb.sv) runs around a macro model that samples at the clock edge and fails an
access taken while FOOT_EN is low or REG_EN high. It checks write 3, read 5, read 3, the entry and wake
edges, a stopped clock in retention and a reset asserted in retention. A monitor fails the bench on any
unknown or floating output after reset. The stock flow (flow/run_flow.py)
runs at 100 MHz with 0.1 ns of uncertainty, 2 ns input and output delays and a 5 % derate, at the slow and
fast Liberty corners. Its corner report prints four decimals. Setup slack is 5.5106 ns (slow), hold slack
0.0953 ns (fast) and there are no routing violations (flow, routed gates, third pass, and CI).

Trim search and check
~~~~~~~~~~~~~~~~~~~~~

The production search writes a checkerboard, holds it in retention and reads it back at codes 0 upwards,
then does the same with the inverse. The first failing code F gives F minus 3, no failure gives 13, and
the search sorts by code, so the order of a table never changes the answer (tools/trim_search.py). A die
whose kept code would fall below C_MIN = 1 is rejected. C_MIN is the lowest code from which the fast corner
meets the 3 uA retention limit with VDD switched off, the worst retention condition that the datasheet
allows: there the retention path draws 3.10 uA at code 0 and 2.76 uA at code 1 from VDDARRAY and VLADDER
(make retention_sweep CORNER=fast, core extracted), and a test holds C_MIN equal to that table. Every search
runs at VDDARRAY = 1.08 V and 125 C, and that code serves the die at every supply and temperature.

The search bench (benches/retention_search.py) simulates the retention path alone, which is the array, every
column device that touches a bitline, the row decoder and the core, with control's outputs tied at their idle
levels. REG_EN and FOOT_EN come through kit buffers in the sequencer's order, and the hold lasts the 5 us
start-up bound plus 2 us. Each code and pattern is one run, started from the pattern by ``.ic``. A cell fails
when its nodes have the wrong sign 1 ns before the wake, or less than half the supply 1 ns before the end. A
VVSS more than 15 mV from its code during the hold stops the run with a bench error and writes no result, so
the follower's limit is never recorded as the die's. The deck integrates with trap under an 8 ns step cap,
starts both enable buffers' inner nodes at their DC levels and runs a stalled deck again with gear. A run
takes about 55 s, so a die (32 runs) costs about 29 core-minutes (trim_search, fifth pass).

make trim (tools/trim_run.py) then runs the whole macro once at 1.08 V and 125 C at the highest passing
code, 15 when none fails (benches/retention.py --check, both patterns written, held and read back). It
records the code in trim/codes.csv only when that run agrees with the search table. Each run works in its
own folder, and trim/codes.csv is written under a file lock, so dies can run side by side. Each code
carries a SHA-256 digest of the circuit sources under spice/, the sequencer's gate netlist, the kit's cell
netlist and the run's model and option lines with the seed, taken in order of file name. The retention
bench fails on a code made on other sources. An extracted layout adds capacitance only, so a cell keeps
the code found on its schematic.

Recorded codes (``make trim CORNER=NAME JOBS=1`` for each nominal corner and ``make trim CORNER=typical
SAMPLES=5 JOBS=5``, side by side, core extracted, present netlist):

===============================  =====================  ===============================  ======
Die                              failing codes          whole-macro check                code  
===============================  =====================  ===============================  ======
typical, slow, fast, sf, fs      none                   code 15, 0 errors, agrees        13
typical seeds 1, 2, 3, 4, 5      none                   code 15, 0 errors, agrees        13
===============================  =====================  ===============================  ======

No die fails at any code, and VVSS held within 5.74 mV of its code on the nominal dies and 8.56 mV on the
seeds through every search run, so the search acts as a screen and every die keeps the default 13. In CI
the retention bench runs each die at its own corner on its recorded code. It places each pattern by ``.ic``
and runs the two patterns side by side (``.tran 0.2n`` with an 8 ns step cap, every supply up from t = 0).
The last word is placed inverted and written at the retention request, so the write in flight at entry
must still flip it.

Every hold of the retention bench and of the check takes VDD to 0 V over 20 ns once the start-up bound has
passed, and brings it back over 20 ns at the hold's end, 1 us before the wake edge. VVSS is judged through
both edges up to the wake edge, and the bench prints the highest word line over the same span (wl_peak_mv,
0.44 mV at fast against 0.03 mV with the earlier 0.2 us edges, retention, core extracted, tenth and ninth
pass). Each
VDD edge carries a PWL point every 0.5 ns, which bounds the time step there (see Cells flipped at the VDD
return). The whole-macro checks in trim/checks were run with 20 ns edges (make trim, tenth pass), the
retention sweep tables with 0.2 us edges.

Before entry each run stands by for 1.5 us with the clock stopped, the footer on, the regulator off and VDD
on, and the bench averages every supply and branch over the last microsecond of that standby, as it does over
the last microsecond of the hold. standby_ratio is the draw of every supply in retention over the same in
standby, so that the retention mode is judged against what a system gets without it. At fast, code 13,
retention draws 2.129 uA from VDDARRAY and VLADDER with VDD off against 5.090 uA in standby (array 0.99,
bitline path 0.52, ladder 0.0007, VDD 3.42), a ratio of 0.418 (retention, fast, core extracted, tenth pass). In
the sixth pass, with VDD on in retention, the ladder fed in standby and the minimum pull-ups, the ratio was
0.83. At the other corners retention costs more than standby: 1.15 at fs, 25 at typical, 56 at sf and 71 at
slow (same CI), because at 25 C and below the array leaks almost nothing on its footer while the follower and
the ladder draw 0.5 to 0.8 uA. The row is judged at fast, where leakage is largest.

Model
~~~~~

model/leakage.py treats one cell's retention leakage as lognormal, fitted over 256 single cells at the
die's code, corner and seed, and the array as the Gaussian sum of 256 such cells. The model bench
(benches/model.py) runs the 256 single cells beside baril_array in one deck, so every instance draws its own
mismatch and the fit never sees the array's own draws. It sets abstol 1e-16, vntol 1e-9 and gmin 1e-16
(R9), and averages over a quiet window from 1 to 2 us. Its block terms (bitline path, follower and bias,
ladder, selector, footer driver) come from a run of the core and 16 idle columns on nominal devices,
because under mismatch the follower could not hold VVSS in that deck (see the note on model block terms).

model_leakage is 2.91 % at worst (sf, sample 1), and at fast, sample 1 the model gives 381.5 nA against
371.5 nA for the array of the same run, 2.70 % apart (the model bench at the five corners inside make
array_fault, tenth pass). model/hold_failure.py takes the mean and sigma of one cell's hold
margin over the five seeds from tools/hold_margin.csv and gives log10 of the array's failure probability,
-869 at code 13 (212.6 mV mean, 3.4 mV sigma). model/read_error.py combines the offset sigma of
tables/sense_offset_300.csv (8.18 mV) with the bitline noise, 1.15 to 1.61 mV rms over the corners (an
estimate from .noise, third pass), and gives about 10^-26.8 a bit against a 90 mV differential
(read_error_log10 by hand on those figures, tenth pass).

Layout
~~~~~~

layout/baril_retention_core.py (gdstk, plain rectangles) draws the footer, the ladder with its selector and
the follower into build/layout/. Each cell is a row of devices with one Metal3 track per net above it, and
each terminal rises on its own Metal2 column to its track, so no two nets cross on one layer. Ports are
labelled on Metal3 at the left end. Resistor chains and MIM capacitors hang below the row. Source and drain
contacts sit 0.29 um from the gate so that the gate's Metal2 riser fits between them, and the extracted
junction areas are therefore about 1.5 times the schematic's. Each device group has a tap strip along its
whole length. The kit's deck asks for no guard ring, and none is drawn.

The follower's input pairs and tail switch are drawn as 1/4 um halves, the PMOS ones in their own well in
S A B B A S order, and the summing mirror's twelve segments a side are interleaved A B B A. The ladder's
fifteen segments are in one row at 1.5 um pitch with a dummy at each end. The follower's high-impedance
nets (GP, GN, A1, B1, the bias and cascode nets, VREF and FB) take the lowest tracks at a 1.2 um track pitch,
so their risers are short (see the note on late settling). VREF lies between the supplies, away from FB and
the tail. All three cells are DRC-clean in the kit's KLayout deck and match in netgen (signoff run of the
core's configuration, CI). The cells' bounding boxes cover 126 um2 (footer, 17.3 by 7.3 um), 8,341 um2
(ladder, 144.3 by 57.8 um) and 31,580 um2 (follower, 382.5 by 82.6 um), 40,047 um2 in all (build/layout
from make layout, measured with gdstk).


Design failures
---------------

Macro benches and numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~

Whole-macro operating point
   The first access run spent about 110 s in an operating point reached only by source stepping, and then
   stopped at 2.9 ns with "timestep too small" (access, typical, first circuit). The operating point leaves
   the self-timed pulse loop and the latches unsettled. The macro benches now start from 0 V (``uic``), and
   reset and the first writes set every state.

Whole-macro run time
   A 60 ns access slice from ``uic`` took 219 s at reltol 1e-4 and 85 s at 1e-3 with a 0.5 ns cap, almost
   all of it PSP evaluation of about 4,000 devices (scratch deck, typical, schematic, first circuit). The
   access and retention decks set reltol 1e-3, and the analog benches keep the configuration's 1e-4.

Clock-buffer stalls at start-up
   The first access runs stopped at the first clock edges inside the kit buffer that drives CLK (access,
   schematic, first circuit), and the stall moved with every netlist change. The saved currents showed the 256
   cells, started at 0 V, resolving together from their metastable point. The supplies ramp over 2 ns, both
   macro benches set rshunt = 1e12, and the checkerboard is placed by ``.ic``; every word is written before it
   is read, so the start state reaches no figure.

Access bench stalled late at slow
   CI of c6ec29d stalled the access bench at 356 ns at slow and -40 C, where only stalls before 35 ns were
   retried. The bench now retries a stall wherever it falls with the next supply ramp (2, 3, 2.5, 0.1 and
   0.3 ns), and its limit is 50 minutes (CI, third pass).

Probes do not reach into the macro
   ngspice 45 places ``.probe`` only on top-level instances. benches/access.py therefore places the macro's
   blocks at the top and probes every supply pin, and benches/access_post.py sums the probes into blocks.

KLU
   KLU stopped a placed retention slice at REG_EN and slowed an access slice from 3 to 24 minutes (scratch
   decks, typical, schematic, second circuit), so no macro deck uses it.

Checkerboard lost in the operating point
   With only ``.nodeset`` lines every cell came out metastable at about 0.56 V, because ngspice drops
   nodesets when it falls back to gmin stepping (array with a write driver, VVSS at 0.4 V, scratch deck,
   first circuit). The checkerboard include now sets ``.ic`` on each cell's high node.

PWL times printed with six digits
   The first retention run stopped at 16.09 us after 42 min 53 s with "timestep too small" at the clock
   buffer (trim, typical, code 13, schematic, first circuit). Near 16 us two PWL points 25 ps apart printed
   as equal. They are printed with ten digits now, and a test checks that every time increases.

Columns and control
~~~~~~~~~~~~~~~~~~~

Sense-amplifier offset
   The first amplifier gave 15.3 mV over 30 seeds (sense_offset, typical, schematic, first circuit). Its
   outputs sat on top of the set-reset latch's NAND stacks, whose load followed the stored bit, and Q was read
   0.75 ns after SAE, so slow decisions counted as offset. The outputs moved to the bottom of the stacks, Q is
   read 1.9 ns after SAE and the NMOS latch pair was enlarged, which gave 7.82 mV (second circuit).

Offset measured at the wrong bitline level
   The offset bench discharged both bitlines by about 70 mV and split the difference about that level, and
   read 7.77 mV at typical and 9.8 mV at fast over 30 seeds (seventh pass). A read leaves the high bitline at
   VDDARRAY, where the input pair has less gain. Attempts, each over seeds 1 to 30, schematic:

   1. A bench that released precharge and discharged one bitline read the old amplifier at 9.49 mV at typical,
      11.81 mV at fast and 10.53 mV at fs. Four 1.5/0.26 um input devices a side with a 0.3/0.26 um tail gave
      9.08 mV at fast but 184.4 uA of active current at typical (access, typical, core extracted), because each
      read charges the wider pair's gate-channel capacitance from VDD.
   2. Four 1.3/0.2 um devices a side at the old gate area gave 9.39 mV at fast and 172.99 uA. That bench left
      both bitlines up to 56 mV above VDDARRAY when SAE fired. A scratch copy with the bitlines placed at
      VDDARRAY on 20 fF and SAE from an sg13g2_buf_4 with 40 fF read this amplifier at 12.02 mV at fast (the
      old one at 14.5 mV), a miss.
   3. On that scratch copy at fast, a 0.3/0.5 um tail gave 11.0 mV, a doubled PMOS cross pair 9.87 mV and both
      9.27 mV. The doubled PMOS pair was kept then, because the longer tail slows every decision; it has
      since been undone (Active current with the Q wire, below).

   The bench now holds the bitlines at VDDARRAY and drives SAE as the scratch copy did. Its first runs left the
   set-reset latch at its metastable operating point, which gave -3.1 mV with nominal devices and moved the
   threshold by 21.2 and -13.0 mV for a known 20 mV shift on BL and on BLB (tests/test_sense_offset.py). With
   the latch started at a 0 the same cases read -0.58, 19.49 and -20.65 mV with the present amplifier,
   20.07 mV either side (tenth pass). Over seeds 1 to 30 the row reads 7.98 mV at fast and 7.46 mV at fs,
   the worst corners (see the sense amplifier).

Precharge and write-pulse order
   WLEN rose before PCB, and WP fell only just before PCB (first circuit). PCB is now a NOR and one large
   inverter, two stages, so it rises first, and two more stages in the release chain put WP's fall well
   ahead of it.

Delay chain
   The first 12-stage chain discharged the bitlines fully, and eight stages of L = 0.26 um still left far
   more differential than needed at slow, because such stages slow much less than the read current falls.
   Six minimum-length stages give 220 to 324 mV at SAE over the corners at 125 C and cut clock-to-Q by 155
   to 260 ps (scratch deck with one real column, schematic, first circuit).

Write failed with the shorter pulse
   With the read timing alone a write into word 10 at sf fell back before the cell flipped (first circuit).
   Writes now end six stage delays after reads, and XCH5 and XCH6 were upsized to take the extension's
   load.

Word line fell slower than it rose
   The falling edge made the word-line pulse longer than WLEN's (first circuit). The four devices of that
   path were widened, at a small cost on the rising edge.

Word line ended too early
   Ending the read word line from the second chain stage gave 16 wrong bits at typical and 56 at sf, with
   0.1 mV at SAE, because the pulse was then three stage delays wide (access slices by a scratch driver,
   schematic, second circuit). It ends from the fourth stage.

Active current over its limit (R18)
   The access run printed 195.5 uA against 180 uA (access, typical, schematic, first circuit). A breakdown
   run gave 63 uA in the sense amplifiers, about 61 uA in control, 23 uA in the write drivers, 10 uA in the
   decoder, 33 uA through precharge and 3.6 uA into the retention core. The amplifier was shrunk, the read
   word line ended with SAE, the SAE and WP drivers made smaller and the core's current traced (next
   section), which gave 168.9 uA (acc_typ2, second circuit).

Active current with the Q wire
   The access bench loaded each Q with one standard-cell input and no wire, while the Q buffer is sized for
   that input and 10 fF of wire, which every read of a complementary word charges from VDD. With the wire
   the bench read 179.98 uA at typical, 0.02 uA inside the limit, the amplifiers 56.20 uA of it (access,
   typical, core extracted, tenth pass, two PMOS instances a side). The doubled PMOS cross pair of the
   eighth pass had added about 3.7 uA. Attempts on a scratch deck of one amplifier (ideal bitlines, one of
   them 200 mV below VDDARRAY at SAE with the side alternating, a read every 20 ns, SAE from a kit buffer
   with 40 fF, Q on an inverter input and 10 fF, typical, schematic, tenth pass), which gives 58.16 uA for
   16 amplifiers as drawn then and 53.22 uA without the wire, each with sense_offset at fast over seeds 1
   to 30 (8.35 mV as drawn then):

   1. One PMOS instance a side: 54.91 uA and 7.98 mV.
   2. Two 0.5/0.52 um PMOS instances a side, the same gate area with less drain: 57.18 uA and 9.14 mV.
   3. Three input devices a side: 52.55 uA and 9.72 mV.
   4. No reset devices on sidea and sideb: 54.67 uA and 11.00 mV.

   The first was kept. Over seeds 1 to 30 it reads lower than two instances at every corner (see the sense
   amplifier), but over 300 seeds at typical it reads 8.18 mV against 7.87 mV (make offset300, eighth and
   tenth pass), so the second instance took about 4 % off the sigma, far less than the eighth pass's scratch
   copy showed at fast (12.02 mV with one instance, 9.87 mV with two). The access bench now reads 176.69 uA
   at typical, the amplifiers 52.59 uA of it, and 1.436 ns of read access (access, typical, core extracted,
   tenth pass).

Follower and core
~~~~~~~~~~~~~~~~~

Follower settled at VVSS = VDD
   The first summing mirror was long-channel with too little gate-source voltage, so the class-AB replica
   pulled both output gates together (first circuit). The mirror went to minimum length with the cascode
   reference raised.

Bias core oscillated or died
   The first bias, a gate-source voltage across one large rhigh, sent any overshoot of its start-up kick to
   the zero-current state, because its start-up device could only source (first circuit). It is now a beta
   multiplier with a kick that turns itself off.

Operating points lost the array state
   Every operating point with the follower and the array fell back to gmin stepping and left all 256 cells
   metastable. A lone rhigh with a source already forces gmin stepping (rshunt=1e15 cures it), the kit
   buffers on TRIM, REG_EN and FOOT_EN need nodesets, and the checkerboard's low-node guess of 0 V is wrong
   once VVSS is lifted (small scratch decks, schematic, first circuit). The regulator bench became a
   transient from ``uic`` for this reason, and the stability deck got its own cure (R12 below).

Start-up slower than its row
   The follower settled VVSS in 5.80 us at code 13 and 5.98 us at code 15 at typical, slewing at about
   0.15 V/us (startup, typical, schematic, first circuit). The entry boost was added. Draining its timer
   straight from the bias mirror emptied it during the kick (5.87 us), so the drain now waits for the kick.
   The follower input itself then rose with a time constant of about 1.9 us at slow behind a 0.5 pF ramp
   capacitor and the selector's 2 MOhm, so the capacitor became 0.1 pF.

Follower could not sink at fast (R11)
   At fast and 125 C VVSS ran away above code 8, to 1.26 V at code 15 (regulator, fast, schematic, first
   circuit). Two weak-inversion diodes sat below 4 kT/q when hot. NT at 53 mV ran the NMOS pair at 1.8 times
   its share, and BN at 72 mV doubled the class-AB current (follower scratch deck, ff, 1.32 V, 125 C,
   schematic, second circuit). The NMOS replica XFN1 then took the starved a1 branch, the input pair lost its
   gain, and at code 15 VVSS had a second stable state at 1.3 V. The tail mirror and the bias NMOS were
   made long and narrow and the output NMOS doubled. The error at fast fell to 10.37 mV (regulator, fast,
   schematic, second circuit, run reg_fast2).

Current into the core in active mode
   With REG_EN low the core drew 3.72 uA from VDDARRAY, all of it through XGP, because VFP rose slowly once
   the follower was off and XAP conducted between the two parked gates (core scratch deck, typical,
   schematic, second circuit). XOFP and XOFN now park VFP and VFN, and the core draws 2.5 nA.

Overshoot at the hand-over (code 0)
   Code 0 overshot 39.4 mV at sf against 40 mV (startup, sf, schematic, second circuit, and CI of that pass),
   where the array leaks almost nothing. The third pass saw 40.07 mV at typical once the follower was
   extracted, and moving VREF to a quiet track gained only 0.3 mV (startup, typical, extracted, third pass).
   A waveform of a fourth-pass variant showed VVSS jump 36 mV within 10 ns of FOOT_EN falling, with GP and
   GN lifted as much through the Miller capacitors (startup, sf, schematic, fourth pass). While the footer
   holds VVSS the output NMOS has no drain voltage, so the loop winds GP down and XOP drives up to 2 uA
   into the footer. The fix is the hand-over clamp on GP (HOLD port). A full park of GP at VDDARRAY also
   removed the overshoot but took the slow start-up to 6.4 us. With the clamp the overshoot is 3.94 mV at
   slow (CI, extracted).

Follower under mismatch (R21, closed)
   The search read VVSS up to 855 mV from code 0 at seed 2 and 1,080 mV at seed 4 (trim_search, typical,
   schematic, third pass). A follower-only deck put nearly all the offset in the summing mirror, so in the
   fourth pass the NMOS replica XFN1 was removed, the mirror became twelve short segments, the tail rose to
   45 nA, the input devices went to 2/4 um and the hand-over clamp was added.

Phase margin with the larger tail
   The 45 nA tail and the stacked mirror (variant k13) gave 47.5 degrees at code 2 and 46.1 at code 3
   (stability, slow, schematic, fourth pass). A loop-gain scratch deck of the follower alone read 54 to 43
   degrees at slow over codes 1 to 10 for k13, and 70 to 64 degrees with the output at eight times the
   replicas. At slow and light load the output pole sits near the unity-gain frequency, and the larger tail
   had raised that frequency by half. A larger Miller capacitor would slow the start-up, so the output stage
   was doubled instead, which doubles its quiescent current.

Late settling on the extracted wiring
   With the follower extracted the regulator deck gave 21.1 mV at -40 C and 1.08 V against 8.9 mV from the
   schematic (regulator, typical, copy of signoff/baril.toml with the layout keys, third pass). VVSS came
   back about 1 us later after each code step, because GP and GN carried 82 and 87 fF of coupling to the
   next Metal3 track at 0.5 um pitch. A 1.2 um pitch and the high-impedance nets on the lowest tracks
   brought GP and GN to 19.6 and 23.5 fF and the error to 9.7 mV at the same point (extracted, third pass).

Cells flipped at the VDD return
   The first retention run of typical seed 2 with VDD switched off read three bits of column 12 wrong
   (checkerboard, code forced to 13, 1.2 V, 25 C, core extracted, seventh pass). Cells 7_12, 9_12 and 15_12
   changed state within one step 70 ns into the VDD return, with their word lines at 0 V, both bitlines at
   1.20 V and VVSS at 0.513 V, and the same deck with VDD held on kept every cell. Nothing connected to
   those cells moved, so we take it as a wrong Newton solution in a long step. The whole-macro check of the
   same seed also stalled where VDD came back and ran out of its 90 minutes. The retention deck now puts a
   PWL point every 0.5 ns along each VDD edge, and the seed 2 run then held both patterns (0 errors, 11.5
   minutes). Its whole-macro check then agreed with its search at code 15 (make trim, this pass).

Follower short of code 1 on typical seed 4
   With the seventh-pass netlist the search of typical seed 4 could not judge code 1. VVSS rose to 18.8 mV
   at the start-up bound and settled near 24.8 mV instead of 40 mV, so each run stopped as a bench error
   (trim_search, typical, seed 4, 1.08 V, 125 C, extracted). A probe of the same deck showed GP at 863 mV
   with VDDARRAY at 1.08 V, so XOP was all but off, and GN winding down from about 0.87 V at 20 nA through
   its Miller capacitor once the footer let go. The rail then rose only on the array's leakage. In a
   follower-only deck (ideal VREF, 0.7 pF on VVSS, typical, 1.08 V, 125 C, 100 seeds) the summing mirror
   XNC carries 6.8 of the 7.3 mV of offset sigma at code 1. Four variants that cut that offset (summing
   sources at 25 nA, the mirror at 1.5 to 2 times its area, a clamp on GN at the hand-over, a 67.5 nA PMOS
   tail) each broke the start-up bound or the phase margin (see the next note). The follower of the next
   note has 6.66 mV of sigma at code 1, and on the present netlist every code of seeds 1 to 5 holds, within
   8.56 mV at worst (code 1), and all five keep code 13 (make trim CORNER=typical SAMPLES=5, core
   extracted). The kit draws each instance's mismatch afresh when the netlist changes, so seed 4 passes on
   another draw, not because the offset fell much: the 15 mV band is only about 2.3 sigma of it at code 1.

Phase margin at fast MOS, cold
   make phase_margin_extremes read 39.5 degrees at ff, 1.08 V and -40 C (code 8), 45.9 degrees at 1.32 V and
   -40 C and 49.4 degrees at 1.08 V and 125 C, while every ss and tt point met 50 (core extracted). The
   0.33/4 um copy XNT2 of the 0.5/4 um tail diode ran at 1.0 of it at ff and -40 C, not two thirds, and a
   0.25 um copy did the same. The NMOS pair then took nearly all of XPC1 and XPC2 (10.9 of 24.8 nA left in
   each folded branch), and the branches' poles fell onto the crossover (follower scratch deck, schematic).
   Attempts, each on the follower-only scratch deck unless named: the tail mirror of equal units alone gave
   57.7 degrees at worst with 6.2 to 6.8 mV of offset sigma at code 1 (slow start-up 4.00 us, schematic); the
   low-code variants above gave 59 to 64 degrees but missed the start-up bound or overshot 44 to 45 mV; a
   67.5 nA PMOS tail gave 40 to 44 degrees. The tail mirror is now three equal units, XPC1 and XPC2 are
   8/4 um and the Miller capacitors 0.115 pF, which gives 53.89 degrees at that point with the follower's
   current at 0.822 uA at fast (0.899 uA before). The slower recovery after a load step then left the
   stability bench's unloaded operating points at slow without a usable guess (next section). The same
   follower misses the R28 crossing by more, 29.36 mV against 25.89 mV, and settles and overshoots later at
   the crossings (make crossings, see Crossings).

Benches of the core
~~~~~~~~~~~~~~~~~~~

Regulator bench load in the wrong direction
   The first bench drew its test load out of VVSS, while the array's leakage flows into it (first circuit).
   The load now injects into VVSS.

Stability operating points (R12)
   The deck's operating points lost the array at full load and printed -1000 (stability, every corner,
   schematic, first circuit). Gmin stepping leaves the cells metastable, so Newton must converge straight
   from good guesses. The deck now settles a transient with the loop closed, hands its end state to every
   operating point as nodesets, and fails when any cell holds less than half its supply. Three more faults
   followed. Guesses on TN and NT sent Newton away at code 0, since those nodes sit on off devices there,
   so they get none. A ``let`` vector made in the AC plot was not seen from the transient's plot, so every
   code ran as code 0. At slow, code 0 and full load, Newton still failed, so the deck now finds that
   point again from the unloaded one and raises the load in four steps (stability, slow, schematic, third
   pass). The stacks of the fourth-pass follower added inner nodes, which the deck now samples too. The
   VVSS capacitance is the load admittance's imaginary part over omega at 100 kHz.
   With the follower of the phase margin note, VVSS at slow was still 16 to 22 mV from VREF 2 us after the full
   load came off at codes 13 and 14, Newton failed from those guesses, and the run reached its 20-minute
   limit at every try (stability, slow, core extracted). The unloaded part of each code step now lasts 4 us,
   and an unloaded point more than 10 mV from its reference is found from the loaded sample with the load
   lowered in steps. The slow run then took 17.6 minutes, and the bench has 30.

Start-up bench (R19)
   The deck measured settling to its own final level and hit its 20-minute limit at slow and sf (startup,
   schematic, first circuit). It now runs codes 0, 13 and 15, measures the last crossing of a 15 mV band
   around 40 mV times the code, and runs with ``tran 5n 6.5u 0 50n`` and KLU, 54 to 62 s a corner (startup,
   schematic, second circuit). Saves must follow ``reset``, and a ``meas`` at the last time point fails, so
   the bias is read 10 ns before the end. The REG_EN buffer's inner node later stopped the run at slow and
   sf on three netlists, so the deck sets rshunt (startup, schematic, fourth pass).

Bias probe lost in extraction
   The regulator and startup decks read the bias as a device current, and the extracted netlist renumbers
   devices, so both printed no figures with the follower extracted (regulator, typical, third pass). They
   read the voltage across the bias resistor now.

Regulator crossing stalled
   The regulator at slow with R and C at bcs stalled at 4.93 us on REG_EN (crossing script, schematic, fourth
   pass). The regulator deck now sets rshunt=1e12 like the startup deck.

Trim, retention and search
~~~~~~~~~~~~~~~~~~~~~~~~~~

Digest named the bench
   The whole-macro run and the search printed different digests for one netlist, because signoff writes the
   bench name on the first line of $SIGNOFF_NETLIST (second circuit). Comment lines are left out of the digest
   now, and a test checks that the trim, trim_search and retention netlists agree.

Digest moved with the project folder (R22)
   CI on a fresh clone refused the fast code as made on another netlist, and a clone in /tmp gave a third
   digest (third pass). The digest took its files in order of full path. It now takes them in order of file
   name, refuses two files of one name and reads the circuit sources, not signoff's netlist. Every die was
   searched again.

Branch names in the raw file
   The first make trim CORNER=typical stopped at its recording step after 28 min 13 s, because branch
   currents were looked up as NAME#branch where the raw file holds i(NAME:PORT) (second circuit). Both
   spellings are accepted and tested.

Retention deck stalled at its start
   The written retention deck stopped at 0.77 ns on the kit clock buffer (slow, -40 C, scratch slices,
   schematic, second circuit). It now prints at 0.2 ns, so its first steps are small, the written program keeps
   its 2 ns ramp, and a placed run starts with every supply up.

Retention run time (R13)
   One whole-macro retention run took 42 min 53 s, 128 of its 220 clock edges in two 64-cycle bias waits
   (trim, typical, schematic, first circuit). The bias wait went to 16 cycles, the search moved to the
   retention path alone, and the CI bench places its patterns.

Whole-macro check stalled at slow (R23)
   The first check at slow stopped at 1.53 ns at node clk (trim, slow, schematic, third pass).
   benches/retention.py now retries a written program with the access bench's other ramps.

Retention runs stalled at the hand-over
   In CI of the fourth pass the placed runs at slow and sf stalled on FOOT_EN under a 20 ns step cap. With
   a 5 ns cap both met (retention, slow and sf, schematic, fourth pass), and with the search deck's 8 ns cap
   every nominal die and typical seeds 1 and 2 ran through (retention, core extracted, ninth pass).

Whole-array flips in the search (R24)
   With a 20 ns step cap the slow search lost every cell within one 11 ns step at codes 6 and 12, where
   nothing switches, and fs kept code 8 from one such table (trim_search, schematic, fourth pass). Six of
   those decks held every cell with a 5 or 8 ns cap (fifth pass), so the search deck caps the step at 8 ns.

Search deck start, seed 4
   Seed 4 at code 9 stalled 0.33 ns in on the REG_EN buffer's inner node, which ``uic`` started at 0 V
   (trim_search, typical, extracted, fifth pass). Both enable buffers' inner nodes now get ``.ic`` lines.

Search stalls on trap
   Three runs still stalled on trap at points where gear had stalled under the 20 ns cap (trim_search,
   extracted, fifth pass), so the bench runs a stalled deck again with gear, and all three then held.

Sweep currents rang on trap (R25)
   Under trap the footer's VVSS pin current alternated between +10 and -10 uA from step to step, and the
   window average gave -18 nA on the footer at typical (retention_sweep, typical, extracted, fifth pass).
   The sweep now integrates with gear, and a test checks the method.

Whole-macro checks at seeds 4 and 5
   The checks of seeds 4 and 5 stalled on the clock net 0.5 to 2.4 ns in with every supply ramp, and
   scratch copies ran through only with reltol 1e-4 or trtol=1 (check deck, typical, 1.08 V, 125 C, fifth
   pass). benches/retention.py runs a stalled program last with reltol 1e-4, and the trim bench's limit is
   90 minutes (49 minutes each for seeds 4 and 5, sixth pass).

CI past its two hours
   CI of the eighth pass was stopped at 7,200 s, after the retention bench at fast had run past its 45
   minutes. Each retention run holds one of signoff's job slots and runs its two patterns side by side, so
   up to 16 ngspice runs shared the 8 cores. One pattern at fast took 20.6 minutes of one core (29,226
   Newton iterations, 78 % of the time in device load), and 3,527 of its 8,904 timepoints lay on the two
   0.2 us VDD edges, where a PWL point every 0.5 ns restarts the step. The amplifier and follower of the
   eighth pass were not the cause: the same deck with the earlier amplifier, or with either follower's
   schematic in place of its extracted view, took 20.5 to 21.0 minutes, and the seventh pass's own deck ran
   over 21 minutes on the same day (scratch decks, fast, code 13). The whole-macro checks of make trim had
   slowed the same way. The VDD edges are now 20 ns with the same PWL points, and the step cap is the search
   deck's 8 ns. Fast, sf, slow, typical and typical seeds 1 and 2 then held both patterns, at fast with the
   same currents to four digits (2.131 uA) and at slow 0.574 uA against 0.576, in 32 to 33 minutes a bench
   with twelve ngspice runs on 8 cores
   (``signoff sim signoff/baril.toml retention``, core extracted, ninth pass). The retention bench has 90
   minutes, the stability bench 45 and the regulator bench 20, because in CI they share the cores with the
   retention runs' second patterns. The trim bench keeps 150 minutes.

   The planted circuit fault that crossed column 5's write bitlines was caught only by the access bench,
   whose one run took about half an hour alone after every other check had finished (936 s in the seventh
   pass's CI, and each access run took about 35 minutes with eight runs on the 8 cores in CI of c9151cd).
   tests/faults/single_sense_devices.patch replaces it: every repeated device of the amplifier drawn once,
   which sense_offset catches at typical, the corner of its mismatch samples, with 17.01 mV against 12 (seeds
   1 to 30, schematic, ninth pass). A tail typed 3 um wide instead of 0.3 um missed the row at fast (12.42 mV)
   but not at typical (9.62 mV), so it could not serve.

Forced weak cell (R5)
   R5 asks for a die whose search records a lower code because a cell fails in the hot hold. No one-cell
   sizing brought the failure point into the ladder's range: a 0.15/100 um pull-down moved the margin at code
   15 by at most 33 mV, and six sigma on all four latch devices left 81.4 mV (hold-margin deck, typical, 125 C,
   schematic, third and fourth pass). tests/cases/forced_seed/weak_cell.patch therefore gives XC6_9 0.30 V
   threshold shifts on its four latch devices as series gate sources (17.5 to 19 sigma). On that copy
   ``python3 tools/forced_seed.py -j 3`` (make forced_seed, 639 s, seventh pass) failed only XC6_9, on the
   inverse pattern from code 9 to 15, and the search kept code 6 against 13.

Slow drift near the fold (R5, R34)
   R5's other half is a cell that passes the 2 us hold and fails a long one. With the forced cell at 25 C,
   code 8 held for 2 us and 100 us, and at codes 9 to 13 the cell flipped 25 to 40 ns after VVSS passed its
   failure point (trim_search at 25 C on the patched copy, schematic, fourth pass). A one-cell deck survives
   2 us only within about 10 uV of its fold (0.27262 V flips after 2.76 us, 0.27261 V holds for 1 ms), which
   is negligible against a 40 mV code step and a margin of three codes.

Model, logic and layout
~~~~~~~~~~~~~~~~~~~~~~~

Model block terms under mismatch
   With the sample's mismatch in the blocks deck, VVSS passed its code and kept rising (0.74 V at 9.2 us at
   typical, seed 1, and 1.335 V at fast), the follower failure of R21 (model, schematic, third pass).
   Nominal devices held 521.3 mV in the same deck. The block terms are taken on nominal devices, as the
   retention_current row is judged, and the leakage run keeps the sample's mismatch. The planted fault of
   the model first sat in the bench's own single cells (tests/faults/swapped_cell_rails.patch, still
   planted), because a slip in spice/ changes the netlist digest and stops the bench before it measures
   anything, which signoff does not count as a catch.

Planted fault in the array (R31)
   tests/faults/array_pulldowns_on_vss.patch ties the VVSS pin of every instance in tools/gen_array.py to
   VSS and carries the netlist typed out from it, so only the transistor side of model_leakage moves. It also
   gives the five nominal rows of trim/codes.csv the digests of the patched sources with their codes kept, as a
   search on the patched array would, so it is made again after every make trim or change under spice/.
   ``make array_fault`` (tools/array_fault.py) does that on a copy of the tree, after checking that the model
   bench reproduces the committed digests, and tests/test_array_fault.py fails a patch that no longer applies.
   On a patched copy the row missed at every corner and both samples, 66.3 to 90.5 % (model at each corner,
   sixth pass). One row on VSS reached only 6.6 to 12.8 % at fast, so a 25 % row does not catch a one-row slip.

Reset test saw unknown outputs
   Declaring rst_n as 0 gives no falling edge, so the flip-flops never reset and the test counted 4 unknown
   outputs (sequencer, Icarus, first circuit). rst_n is driven from x to 0 after 1 ns.

Unknown output outside reset passed
   Unknowns were counted only around the first reset, and a copy of the RTL that drives retained to x at
   the wake still passed (sequencer, Icarus, third pass). The monitor now checks at every output change and
   clock edge after reset, and that copy gave 30 failures.

Yosys script and the kit path
   A .ys script cannot read $PDK_ROOT. tools/synth_sequencer.tcl runs with ``yosys -c`` and gives the same
   netlist byte for byte (first circuit).

A miss smaller than the printed digits
   At two decimals a slack of -0.001 ns printed as -0.00 VIOLATED, which the parser would have read as a
   met 0 (flow, third pass). The report prints four decimals, and a VIOLATED slack that reads as zero is
   returned as -0.00005 ns.

First DRC and LVS runs
   The footer's tap strip failed CntB.a1, CntB.b2, Cnt.b and CntB.h1 because each contact edge was snapped
   on its own, and LVS of the follower found XRB1 at 390 um because the whole bias chain was drawn as one
   (``signoff run signoff/baril_retention_core.toml --only drc,lvs``, third pass). The contact row now
   snaps once and XRB1 is its own chain.


Crossings
---------

The locked limits keep the resistor and capacitor corners with their MOS corner. The corners that they
leave out are in crossings/baril_crossings.toml, which includes signoff/baril.toml and adds six corners:
ff with rhigh and capacitors at wcs (cold at 1.08 V, hot at 1.32 V), ss with them at bcs (hot at 1.32 V,
cold at 1.08 V), ff at 1.08 V and 125 C, and ss at 1.32 V and -40 C. signoff then loads, for example,
mos_ff with res_wcs and cap_wcs. CI runs only the configurations in signoff/, so ``make crossings`` runs the
regulator and startup benches once per corner at its own supply and temperature, each through ``signoff
sim``. ``--corner`` moves every row of a bench to that corner, so ladder_current (specified at typical) is
printed there but not judged, and only vvss_error_corners, startup and startup_overshoot decide. The
configuration keeps the weakest-bias point as its own row, vvss_error_fast_wcs_cold.

``make crossings JOBS=2`` (core extracted, present follower, 12 runs of 183 to 256 s beside ten other
jobs):

=================  ===========  =============  ============  ==========  ===========
Corner             VVSS error   ladder (info)  bias          settling    overshoot
=================  ===========  =============  ============  ==========  ===========
fast_wcs_cold      29.36 mV     0.277 uA       9.56 nA       4.08 us     3.43 mV
fast_wcs_hot       6.73 mV      0.406 uA       26.6 nA       1.04 us     2.17 mV
slow_bcs_hot       3.40 mV      0.673 uA       57.0 nA       0.59 us     18.64 mV
slow_bcs_cold      4.32 mV      0.460 uA       23.1 nA       2.35 us     14.28 mV
fast_low_supply    5.70 mV      0.675 uA       45.7 nA       0.60 us     8.63 mV
slow_high_supply   4.27 mV      0.277 uA       13.8 nA       1.54 us     3.26 mV
=================  ===========  =============  ============  ==========  ===========

Every judged figure is met except at fast_wcs_cold (R28 of the design review), where the follower's bias
falls to 9.6 nA and VVSS misses by 29.36 mV. The follower of the seventh pass missed there by 25.89 mV,
settled in 2.55 us and overshot by at most 10.12 mV at these corners. The present one, mended for phase
margin at fast MOS and -40 C (see that note), misses by more, settles in 4.08 us at fast_wcs_cold and
overshoots by 18.64 mV at slow_bcs_hot, all within their limits but the error. A follower bias that does
not fall with T/R is meant to mend it, and the row stands on signoff/pending until then.

Run times
---------

The latest measured wall time of each bench and target. Runs shared the 8-core machine with other jobs
where a note says so, and those times are long.

=================================  ==========================  ================================================
Run                                wall time                   conditions
=================================  ==========================  ================================================
access, one corner and one temp    about 39 minutes            ``--at temp=T``, three at a time beside make
                                                               trim and other jobs, this pass
retention, one pattern             17.8 minutes                fast, alone beside two other runs, 20 ns VDD
                                                               edges, 5 ns cap, ninth pass
retention, one corner              32 to 33 minutes            patterns side by side, twelve runs on 8 cores,
                                                               20 ns edges, 8 ns cap, ninth pass
trim_search, one run               about 55 s                  six runs side by side, fifth pass
make trim, search of every die     46 minutes                  five nominal corners at ``-j 1`` and the seeds
                                                               at ``-j 4`` side by side, 36 minutes for a
                                                               nominal die, tenth pass
trim, whole-macro check            about 35 minutes            each of the ten side by side, the seeds after
                                                               three stalled ramps, tenth pass
make retention_sweep               about 83 minutes            fast, ``-j 2`` beside the ten checks, VDD off,
                                                               this pass
sense_offset, 30 seeds, a corner   about 16 minutes            ``-j 1``, five corners side by side beside make
                                                               trim, this pass
make offset300                     40 minutes                  ``-j 3`` beside make trim, this pass
make crossings                     about 20 minutes            ``JOBS=2`` beside make trim, 183 to 256 s a
                                                               run, this pass
stability, one corner              17.6 minutes                slow, ``-j 1``, 4 us settling, core extracted
model, one corner                  41 to 60 s                  two samples, sixth pass
regulator, one corner (ten runs)   12 min 38 s                 typical, ``-j 1``, extracted, third pass
startup, one corner                58 s                        typical, extracted, third pass
sequencer                          about 1 s                   third pass
flow                               1 min 20 s                  third pass
make hold_margin                   5.6 s                       second circuit
make forced_seed                   639 s                       ``-j 3``, seventh pass
core configuration, signoff run    20.3 s                      ``-j 1``, third pass
CI, ``.ci/run``                    4,529 s                     spec 3,566 s, faults 936 s, commit 5628292
CI, ``.ci/run``                    spec step 6,637 s           23 of 23 rows, faults unfinished, c9151cd
CI, ``.ci/run``                    6,369 s                     passed, commit cca3f31 (its printed output is
                                                               not at hand)
=================================  ==========================  ================================================
