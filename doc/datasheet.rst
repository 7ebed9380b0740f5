BARIL datasheet
===============

BARIL is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2 for the tightly coupled scratchpad
of a processor core. It reads and writes one word per clock at 100 MHz. In retention the sources of every
bitcell pull-down, which meet on a virtual ground rail (VVSS), are lifted to 40 mV times a 4-bit trim code
and held there by a complementary-input class-AB follower. The code is applied on the TRIM pins.

A production search raises the code until the die loses data and keeps three codes below the first failure,
or 13 when nothing fails. On the ten dies simulated (five corners and five mismatch seeds at typical) no code
up to 15 fails (make trim), and one cell's hold margin at code 15 and 125 C is about 180 mV (make
hold_margin, typical, schematic), so the search gives every die the default code 13 and acts as a screen.

VDD may be switched off in retention, because word-line clamps on VDDARRAY hold every word line low. At fast,
code 13, the retention path draws 2.13 uA with VDD off (make retention_sweep, eighth pass), and the whole macro
draws 2.129 uA in retention against 5.090 uA in standby, every supply counted (retention at fast, tenth pass).

Every figure below names the run that made it and says whether it comes from the schematic, from an
extracted layout or from the model. "CI" means the run of ``signoff run signoff/baril.toml`` inside
``.ci/run`` named in the README's results table.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - access clock; an access starts on its rising edge
   * - CEN
     - input
     - chip enable, active low, sampled at the rising CLK edge together with WEN, A and D
   * - WEN
     - input
     - write enable, active low
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - FOOT_EN
     - input
     - footer on; high in active mode
   * - REG_EN
     - input
     - retention regulator on
   * - TRIM[3:0]
     - input
     - retention level, VVSS = 40 mV x code
   * - VDD
     - supply
     - control, decoder, word-line drivers, sense amplifiers and Q drivers, 1.08 to 1.32 V
   * - VDDARRAY
     - supply
     - bitcells, precharge, regulator and its bias, ladder selector, 1.08 to 1.32 V
   * - VLADDER
     - supply
     - 0.60 V ladder feed, 0.4 uA at typical
   * - VSS
     - ground
     - common ground and substrate

FOOT_EN, REG_EN and TRIM[3:0] are received on VDDARRAY (footer driver, follower, ladder and word-line
clamps), so they must be driven at VDDARRAY's level from the always-on domain. VDD may be switched off in
retention. Q is undefined while VDD is off. CLK, CEN, WEN, A and D drive gates only, so they may sit at
either level then.

rtl/baril_sequencer.sv drives CEN, WEN, FOOT_EN and REG_EN from a processor's request, write and retention
request, and reports ready and retained. Its gate netlist is placed on its own supply.

Modes
-----

Active
   FOOT_EN is high, so the footer ties VVSS to VSS, and REG_EN is low. On a rising CLK edge with CEN low the
   control block releases precharge and raises the addressed word line. A read fires the sense amplifiers
   from a delay chain and ends the word line with sense enable, and Q changes in the same cycle. A write
   pulls one bitline of each pair low during the word-line pulse. Precharge is restored before the next edge.

Retention entry
   REG_EN rises first with the footer still on. After 16 clock cycles, which cover the follower's bias
   start-up (5.2 ns at typical, 6.5 ns at slow, schematic, startup bench) many times, FOOT_EN falls and the
   follower takes VVSS to the code's level. CLK may stop once retained is reported. FOOT_EN and REG_EN must
   never be low together.

Hold
   The follower holds VVSS at 40 mV times the code against the array's leakage. No access is taken.
   While REG_EN is high the word-line clamps hold every word line at VSS, so VDD may be switched off once
   retained is reported. VDD must be back and settled before the wake request.

Wake
   REG_EN falls and FOOT_EN rises on one clock edge, and ready returns 8 cycles later.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Parameter
     - Value
     - Conditions and source
   * - Clock frequency
     - 100 MHz
     - every access bench
   * - Read access, CLK to Q
     - 2.356 ns
     - slow corner, 1.08 V, 125 C, core extracted (access, tenth pass; 2.298 ns at -40 C);
       1.436 ns at typical
   * - Retention entry, REG_EN to FOOT_EN low
     - 16 cycles
     - rtl/baril_sequencer.sv
   * - VVSS settled within 15 mV of its code
     - 2.96 us
     - after REG_EN, worst of codes 0, 13 and 15 at slow (0.54 us at fast), core extracted (startup, present
       follower)
   * - Wake, FOOT_EN high to the first access
     - 8 cycles
     - rtl/baril_sequencer.sv

Electrical characteristics
--------------------------

Every row of the specification with its figure and margin. The whole of CI has not run on the present
netlist; CI of cca3f31 (ninth pass) passed in 6,369 s with two PMOS instances a side in the sense amplifier
and no wire on the access bench's Q outputs. The figures come from single-bench runs on the present netlist
(tenth pass for the access and offset rows and the retention rows at fast and typical), from the finished
runs of the spec step of CI of c9151cd (ninth pass, the netlist of cca3f31), from single-bench runs (eighth
or ninth pass, with their commands in the design notes), from runs on the present follower before the sense amplifier changed, for benches that hold no sense
amplifier ("present follower"), or from the CI run of commit 5628292 (seventh pass), where the row says
so. The macro benches simulate the retention core's three drawn cells (ladder, footer
and follower) from their extracted layout ("core extracted"). core_vvss_error comes from
signoff/baril_retention_core.toml with the drawn cells alone.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 20 14

   * - Row
     - Limit
     - Figure
     - Margin
     - Corner and run
     - Source
   * - function_typical
     - 0 errors
     - 0
     - 0
     - typical
     - core extracted, access, tenth pass
   * - function
     - 0 errors
     - 0
     - 0
     - every corner, and slow at 125 C (access, tenth pass)
     - core extracted
   * - read_access
     - at most 4 ns
     - 2.356 ns
     - 1.644 ns
     - slow, 1.08 V, 125 C (2.298 ns at -40 C; access, tenth pass)
     - core extracted
   * - read_access_stretch
     - at most 3 ns
     - 2.356 ns
     - 0.644 ns
     - slow, 1.08 V, 125 C
     - core extracted
   * - bitline_differential
     - at least 90 mV
     - 229.4 mV
     - 139.4 mV
     - sf (access at every corner, tenth pass)
     - core extracted
   * - sense_offset
     - sigma at most 12 mV
     - 7.98 mV
     - 4.02 mV
     - fast, 30 seeds, one bitline at VDDARRAY and the other below it (sense_offset at each corner, tenth
       pass); 8.18 mV over 300 seeds at typical (make offset300)
     - schematic
   * - active_current
     - at most 180 uA
     - 176.7 uA
     - 3.3 uA
     - typical, each Q on one standard-cell input and 10 fF of wire (access, tenth pass), for the access
       bench's data: each of the 16 words written and read back,
       successive words complementary in pairs (0x0000, 0xFFFF, 0x1111, 0xEEEE and on). Writes that flip all
       16 cells of their word and reads that turn all 16 Q outputs draw more than 180 uA (design review R46,
       not run)
     - core extracted
   * - vvss_accuracy
     - at most 15 mV
     - 6.25 mV
     - 8.75 mV
     - typical, -40 C, 1.08 V (regulator, present follower)
     - core extracted
   * - vvss_error_corners
     - at most 15 mV
     - 6.19 mV
     - 8.81 mV
     - slow (regulator at the five corners, present follower)
     - core extracted
   * - ladder_current
     - 0.36 to 0.44 uA
     - 0.400 uA
     - 0.040 uA
     - typical (regulator, present follower)
     - core extracted
   * - ladder_idle (project row)
     - at most 0.02 uA either way
     - 0.00069 uA
     - 0.019 uA
     - fast (CI of 5628292)
     - core extracted
   * - phase_margin
     - at least 50 degrees
     - 55.89 degrees
     - 5.89 degrees
     - sf (stability at the five corners, present follower; 53.89 degrees at ff, 1.08 V, -40 C in make
       phase_margin_extremes)
     - core extracted
   * - startup
     - at most 5 us
     - 2.96 us
     - 2.04 us
     - slow (startup at the five corners, present follower)
     - core extracted
   * - startup_overshoot
     - at most 40 mV
     - 5.82 mV
     - 34.18 mV
     - worst of the five corners (same runs)
     - core extracted
   * - retention
     - 0 errors
     - 0
     - 0
     - the five corners at code 13, VDD off in the hold (retention, CI of c9151cd; fast and typical again in
       the tenth pass); every corner also at
       code 15, 1.08 V, 125 C (make trim checks, tenth pass)
     - core extracted
   * - retention_mismatch
     - 0 errors
     - 0 at seeds 1 to 5
     - 0
     - typical seeds 1 to 5 at code 13 (retention, tenth pass); also at code 15 in the make trim checks,
       tenth pass
     - core extracted
   * - retention_current
     - at most 3 uA
     - 2.129 uA
     - 0.871 uA
     - fast, code 13, VDD off (retention at fast, tenth pass)
     - core extracted
   * - retention_current_stretch
     - at most 1.5 uA
     - 2.129 uA
     - missed by 0.629 uA
     - fast
     - core extracted
   * - standby_ratio (project row)
     - at most 0.5
     - 0.418
     - 0.082
     - fast, code 13 (retention at fast, tenth pass)
     - core extracted
   * - model_leakage
     - at most 25 %
     - 2.91 %
     - 22.09 %
     - sf, seed 1 (0.06 to 2.91 % over five corners and two seeds; the model runs of make array_fault,
       tenth pass)
     - model against core extracted
   * - sequencer_bench
     - 0 failures
     - 0
     - 0
     - Icarus (CI of 5628292)
     - RTL
   * - sequencer_reset
     - 0 unknowns
     - 0
     - 0
     - Icarus (CI of 5628292)
     - RTL
   * - flow_setup
     - at least 0 ns
     - 5.51 ns
     - 5.51 ns
     - slow, 5 % derate (CI of 5628292)
     - routed gates
   * - flow_hold
     - at least 0 ns
     - 0.095 ns
     - 0.095 ns
     - fast, 5 % derate (CI of 5628292)
     - routed gates
   * - flow_routing
     - 0 violations
     - 0
     - 0
     - stock flow (CI of 5628292)
     - routed gates
   * - core_vvss_error
     - at most 15 mV
     - 6.39 mV
     - 8.61 mV
     - worst of its corners (core configuration, present follower)
     - extracted

Trim procedure
--------------

Production writes a checkerboard, enters retention at a code, holds, wakes and reads back, and repeats with the
inverse pattern, for every code from 0 to 15. The search runs at VDDARRAY = 1.08 V and 125 C, where a cell
holds worst and a statically unstable one flips within the hold, and the code found there serves the die at
every supply and temperature. The rule is:

* the first failing code F gives F minus 3;
* no failure gives 13;
* a die whose kept code would fall below c_min is rejected, c_min being the lowest code from which the fast
  corner meets the 3 uA retention limit with VDD switched off, the worst retention condition that this
  datasheet allows. c_min is 1: with VDD off the fast corner draws 3.10 uA at code 0 and 2.76 uA at
  code 1 from VDDARRAY and VLADDER (drawn cells extracted, make retention_sweep CORNER=fast).

``make trim CORNER=NAME`` runs the same search on the retention path alone (benches/retention_search.py, 32
runs of about 55 s with the follower, ladder and footer extracted), then one whole-macro run at 1.08 V and
125 C at the highest passing code, and records the code in trim/codes.csv only when the two agree. Each die's
table is in trim/tables/ and its check in trim/checks/.

.. list-table:: Recorded codes (make trim, drawn cells extracted, tenth pass)
   :header-rows: 1

   * - Die
     - Failing codes
     - Whole-macro check
     - Code
   * - typical, slow, fast, sf, fs
     - none
     - code 15, 0 errors, agrees
     - 13
   * - typical seeds 1, 2, 3, 4, 5
     - none
     - code 15, 0 errors, agrees
     - 13

No cell fails at any code on any die. Every die keeps code 13.

Failure point against the ladder's range
----------------------------------------

The ladder reaches 0.60 V at code 15. One cell's hold margin at 1.08 V (make hold_margin,
tools/hold_margin.csv, schematic, typical) is 180 mV at code 15 and 125 C and 200 mV at -40 C, and 168 to
178 mV over five mismatch seeds at 125 C. Extending the same one-cell sweep past the ladder, the cell holds
until VVSS is about 0.92 to 0.96 V, which leaves about 0.12 V across it. The failure point therefore lies
about 0.3 V above the ladder's range, the search returns 13 on every die, and the retention current is set by
code 13, not by each die's failure point.

Retention current
-----------------

.. image:: plots/retention_current_code.png

Retention current against code on the search's retention path at the corner's own supply and temperature
(``signoff sim signoff/baril.toml retention_sweep`` and tools/retention_table.py, the two commands of make
retention_sweep, with the follower, ladder and footer extracted; tools/plots.py). At fast the hold switches
VDD off, as this datasheet allows, and i_retention_ua counts VDDARRAY and VLADDER, every supply that draws
then, since VDD takes current back (0.13 uA). At fast and code 13, tables/retention_code_fast.csv gives 2.13
uA: array 0.36, follower and bias 0.82, ladder 0.67, footer 0.087, bitline path 0.20 and ladder selector 0.020
uA. The total is 3.10 uA at code 0 and 2.76 uA at code 1, so c_min is 1. The array branch is 0.98 uA at code
0, so the lifted rail cuts the array's leakage 2.7 times at fast. The typical panel
(tables/retention_code_typical.csv) is of the seventh pass, with VDD on and the earlier follower: 0.63 uA at
code 0 and 0.78 uA at code 13, almost all of it ladder (0.40 uA) and follower (0.37 uA), while the array draws
1.8 nA.

.. image:: plots/vvss_error_code.png

The largest distance of VVSS from 40 mV times the code during the hold, from the same runs.

Standby against retention
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/standby_retention.png

Each retention run first holds the die in standby for 1.5 us (clock stopped, footer on, regulator off, every
supply on) and then in retention with VDD switched off, and prints both draws branch by branch. At fast and
code 13 (``signoff sim signoff/baril.toml retention --corner fast``, core extracted, tenth pass):

.. list-table::
   :header-rows: 1

   * - Branch
     - Standby (uA)
     - Retention (uA)
   * - array into VVSS
     - 0.985
     - 0.362
   * - bitline path (precharge)
     - 0.521
     - 0.198
   * - follower and bias
     - 0.083
     - 0.822
   * - ladder, from VLADDER
     - 0.0007
     - 0.675
   * - ladder selector
     - 0.021
     - 0.020
   * - VDD periphery
     - 3.424
     - 0 (-0.125 measured)
   * - VDDARRAY and VLADDER
     - 1.666
     - 2.129
   * - every supply
     - 5.090
     - 2.129

Retention over standby, every supply, is 0.418 against the project row's 0.5. The footer's own branch is a
path to VSS and not a supply term. In standby it carries the array and bitline current (1.48 uA), and in
retention only its off current (0.087 uA). The ladder's feed switch is open in standby, so the ladder draws
nothing there. With VDD off the sense amplifiers' input gates leak from the bitlines into VDD (0.125 uA),
which VDDARRAY pays for. VDD's negative draw counts as zero in the every-supply figure. The follower and its
bias (0.82 uA) and the ladder (0.67 uA) are most of the retention draw. At 25 C and below the array leaks
almost nothing on its footer, so there retention costs more than standby (0.76 against 0.03 uA at typical,
same bench at typical, core extracted, ninth pass). The mode pays where leakage is largest.

Model
-----

The model (model/) treats one cell's retention leakage as lognormal, fitted to 256 single cells with their
own mismatch, and the array as the Gaussian sum of 256 such cells. Its agreement with the transistor array
is the README's model_leakage row. At fast, code 13, sample 1 it gives 381.5 nA against 371.5 nA for the
transistor array of the same run, 2.70 % apart (the model runs of make array_fault, tenth pass). The earlier
picture of one model run dated from before the pull-ups were lengthened and is withdrawn.
The retention failure probability at code 13 is 10^-869 from the hold-margin spread. The
read error rate at the 90 mV differential that the specification allows is about 10^-26.8 per bit from
the 8.18 mV offset sigma over 300 seeds at typical and 1.15 to 1.61 mV rms of bitline noise (an estimate
from .noise, third pass), and about 10^-27.9 with the 7.98 mV of the fast corner over 30 seeds
(model/read_error.py by hand on those figures, tenth pass). From the committed offset table and each
corner's noise estimate the model bench prints 10^-26.8 to 10^-27.3 (the model runs of make array_fault,
tenth pass).

Waveforms
---------

.. image:: plots/access_waveforms.png

A write of word 3 and its read in the next cycle at typical, Q0 on one standard-cell input and 10 fF of
wire (access at typical, core extracted, tenth pass, drawn by tools/plots.py).

Layout
------

.. image:: plots/retention_core_layout.png

The drawn retention core (layout/baril_retention_core.py, picture generated by
layout/plot_retention_core.py): the footer in fingers, the ladder with its selector, and the follower with
common-centroid input pairs and its two twelve-segment mirror stacks interleaved in one row with a dummy at
each end. All three pass the kit's KLayout DRC and match their schematics in netgen (``signoff run
signoff/baril_retention_core.toml``, 22.5 s, SIGNOFF PASS). The follower is 382 by 83 um, and the three
cells cover 40,047 um2 (bounding boxes of make layout's GDS).

Every macro bench of signoff/baril.toml simulates all three drawn cells from their extracted layout
(capacitance only). Extraction costs the follower 6 to 7 degrees of phase margin at every corner (52.1
degrees at sf against 58.8 from the schematic, single-bench runs in the design notes, fifth pass).
