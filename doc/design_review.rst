Design review
=============

The plan was reviewed before any design work with only the requirements and the plan at hand, and a second
reading of the plan and the specification added four more cases. Every finding below was worked by hand
at the time, so its numbers are estimates. The last column says which test or run covers it now, and which
findings still wait for later work.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CEN from a sequencer flop lands one cycle behind A, D and WEN, so a write of word 3 followed by a read
       of word 5 writes nothing.
     - high
     - CEN is made from the request through one NAND enabled by the registered ready bit. No access signal is
       registered in the sequencer.
     - Covered now. The Icarus bench (tb/baril_sequencer_tb.sv) runs write 3, read 5, read 3 against a macro
       model that samples at the clock edge, and the access deck runs the same sequence through the
       synthesised sequencer gates.
   * - R2
     - Lowering FOOT_EN while the follower's bias is still starting leaves VVSS undriven, and at the fast
       corner the array charges it past code 15 in about 0.3 us.
     - high
     - REG_EN rises first with the footer on, and FOOT_EN falls only after the bias wait, now 16 cycles.
       Overshoot is held to one code (40 mV).
     - Partly covered. The sequencer bench checks the order, and the startup deck prints settle_us and
       overshoot_mv at every corner, with the project row startup_overshoot holding the latter to 40 mV.
       The retention bench runs at fast on its searched code.
   * - R3
     - Phase margin is lowest where both input pairs conduct, because the input gm doubles there. VVSS carries
       about 0.8 pF once each cell's storage node is counted.
     - high
     - The input stage keeps its total gm constant with a tail-current switch. VVSS capacitance is taken from
       the array netlist.
     - Covered. The stability deck runs every code with no load, full load and the zero net load, at
       every corner, and prints the lowest margin, its code and the measured VVSS capacitance. Every point
       now keeps the array (R12). phase_margin is judged at the five corners, and make phase_margin_extremes
       at typical, slow and fast devices at both supply and temperature ends (R44).
   * - R4
     - A retention bench that clocks through the wait and the hold costs 30 to 65 minutes a run, and ten such
       runs push CI past its limit.
     - high
     - CLK stops once retention is reported, and the bench holds for the start-up bound plus 2 us with no
       edges.
     - Open. The retention bench stops CLK after the footer opens, but a placed pattern still takes about
       20 minutes of one core, and the spec step of CI of c9151cd took 6,637 s (design notes, CI past its
       two hours; ci_time on signoff/pending).
   * - R5
     - A 2 us hold cannot show a statically unstable cell unless it is hot.
     - high
     - The search runs hot (125 C), where a statically unstable cell flips within the hold.
     - Covered. The search runs at 125 C and 1.08 V (see case C1 below). The forced-seed case is
       tests/cases/forced_seed/weak_cell.patch with make forced_seed: one cell with 0.30 V threshold shifts
       (17.5 to 19 sigma, since no seed-sized draw brings the failure point inside the ladder's range).
       make forced_seed passes on the final search deck: only that cell fails, from code 9, and the search
       keeps code 6 against 13 (design notes, fifth pass). The first half of the case, a 2 us hold that
       passes where a long one fails, is recorded as negligible by the fold analysis of the fourth pass
       (R34): a cell survives 2 us only within about 10 uV of its fold, against a 40 mV code step and a
       margin of three codes (design notes, "Slow drift near the fold").
   * - R6
     - The trim rule was stated two ways, and a non-monotonic table read in another order gave another answer.
     - medium
     - One rule: the first failing code F gives F minus 3, no failure gives 13, and the search sorts by code.
     - Covered now by tests/test_trim_search.py, on synthetic tables in both orders, with a missing and a
       garbled table that must fail.
   * - R7
     - The reject rule accepted any code of 0 or more, although a low code loses the source bias at the fast
       corner.
     - medium
     - A die is rejected below c_min, read from a recorded sweep of retention current against code.
     - Covered. make retention_sweep CORNER=fast records retention current against code with VDD off in the
       hold (tables/retention_code_fast.csv), and c_min is 1 (R45). trim_search.C_MIN holds it, a test holds
       the two equal, and the known-answer tables fail_at_4 (code 1, kept) and fail_at_3 (code 0, rejected)
       run in both orders.
   * - R8
     - The retention budget had no bitline line, and the follower's current was given for no corner.
     - medium
     - Both data gates of the write driver are ANDed with the write pulse, so two devices are off in series.
       The budget has lines for the bitline path, 1.2 uA of array and the follower at 0.3 uA typical.
     - Covered. The write driver gates both data devices (40 nA of stack leakage at fast in a column
       run), and the retention bench prints the array, bitline path, follower and bias, ladder, selector and
       footer branches beside the total at every die it runs.
   * - R9
     - At the slow corners the array leaks a few picoamperes, below ngspice's default abstol.
     - medium
     - The model's runs use tolerances fit for femtoampere currents.
     - Covered. The model bench runs its leakage deck with abstol 1e-16, vntol 1e-9 and gmin 1e-16 and
       averages over a quiet window. A test reads 3 pA through a 1 GOhm resistor with those tolerances within
       5 %, and at slow and sf default and tight tolerances gave the same currents to four digits.
   * - R10
     - The sense-amplifier offset was budgeted on threshold mismatch alone.
     - medium
     - Whole-amplifier budget of 8 mV, input pair at L of 0.26 um or more and about 1 um2 from repeated
       instances, latch pairs of 0.3 um2 or more.
     - Covered by the sense_offset row over 30 seeds at every corner, with the input applied as a read
       applies it (R43). make offset300 gives 9.07 mV at typical (tables/sense_offset_300.csv), under the
       12 mV limit and over the 8 mV design budget, which stays open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The search had no set supply, so a die trimmed at 1.20 V keeps its code at 1.08 V, where the cell again
       sees the voltage that failed.
     - high
     - Every search runs at VDDARRAY = 1.08 V and 125 C, and that code serves the die at every supply.
     - tools/trim_run.py runs the search at 1.08 V and 125 C. The retention bench at ff, 1.08 V, 125 C on
       the searched code read back every bit (0 errors, 1.85 uA, ``signoff sim signoff/baril.toml retention
       --corner fast --at vdd=1.08 --samples 0``, 16 minutes).
   * - C2
     - The stability deck ran only no load and full load, missing the zero net load where the output devices
       carry only their quiescent current.
     - high
     - Each code also runs the load that cancels the footer leakage, with points on either side.
     - Covered. The stability deck runs the zero net load and 10 nA either side at codes 7 and 13, with the
       array capacitance in every run, and its full-load operating points now keep the cells (R12).
   * - C3
     - The entry hand-over saturates the follower, and no row limited the overshoot that follows.
     - high
     - The follower's source current is limited during entry and VREF ramps up only after FOOT_EN falls. A
       project row holds the overshoot to 40 mV at every corner.
     - Covered by the startup deck and the row startup_overshoot. The follower input is held at VSS while
       the footer is on and ramps after it. Overshoot was 12.0 mV at typical and 6.3 mV at fs.
   * - C4
     - A recorded trim code can belong to another mismatch die than the one the bench simulates.
     - high
     - The search and the retention bench use the same macro netlist and seed, and each code carries a hash
       of the netlist and models. The bench fails when the hash differs.
     - Covered. The search runs through the retention bench itself, and each code carries a SHA-256 of every
       circuit source under spice/, the sequencer gates, the kit cells and the model libraries with the seed.
       A code found on other sources fails the bench, and the digest does not depend on the folder the
       project sits in (tests/test_trim_search.py, tests/test_retention.py).

Review of the first circuit
---------------------------

The first circuit was read as netlists, benches, notes and waveforms, and the revised plan was read once more
with only the specification, the plan and the project at hand. The cases below come from measured runs of
that circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At fast and 125 C the follower could not sink the array's leakage. VVSS ran away above code 8, to
       1.26 V at code 15.
     - high
     - Two weak-inversion diodes (the NMOS tail mirror and the bias NMOS) sat below 4 kT/q when hot and
       starved one branch of the floating class-AB source. Both are now long and narrow, XFN1 is halved and
       the output NMOS is doubled (design notes, second circuit).
     - Covered. The project row vvss_error_corners holds the regulator bench to 15 mV at every corner, and
       the search and retention benches stop with a bench error when VVSS leaves its code by more than
       15 mV during a hold.
   * - R12
     - The stability deck's operating points lost the array at full load and printed -1000.
     - high
     - The deck settles a transient with the loop closed and hands its end state to every operating point
       as nodesets. It fails when any cell holds less than half its supply.
     - Covered. At slow the full-load point of code 0 still lost the cells, and the deck now finds such a
       point again from the unloaded one with the load raised in steps. phase_margin is met at every corner
       (README results).
   * - R13
     - One whole-macro retention run took 43 minutes, and a search needed 16 of them a die.
     - high
     - The bias wait is 16 cycles (the bias reaches 90 % in 3.4 ns at slow), the search runs on the
       retention path alone, one run per code and pattern, and the CI bench places each pattern by initial
       conditions.
     - Covered by timed runs in the design notes: about 55 s a search run on the final deck with its 8 ns
       step cap (29 core-minutes a die), the CI retention bench (1,014 to 1,122 s a corner or seed), and
       the CI wall time (3,885 s on 8 cores for commit d68850e, against 75 minutes).
   * - R14
     - A search that held one pattern a code, checked only at the die's own corner, could record a code two
       too high.
     - high
     - Both patterns at every code, and make trim runs one whole-macro check at 1.08 V and 125 C at the highest
       passing code, failing on disagreement.
     - Covered. tests/test_trim_search.py records a disagreeing pair from tests/cases/trim and must fail, and
       trim/checks/ holds the check of every recorded die.
   * - R15
     - The failure point may lie above the ladder's range, so the search returns 13 everywhere.
     - medium
     - Measure and report the failure point and the margin left at code 15.
     - Covered at typical. make hold_margin writes tools/hold_margin.csv: 180 mV of hold margin at code 15
       and 125 C (168 to 178 mV over five seeds of one cell), so no code inside the ladder fails.
   * - R16
     - The lifted rail saves only about 3 times at fast, because the off pull-up is relieved only through
       DIBL.
     - medium
     - A longer pull-up is the designer's choice for the stretch row.
     - Decided: the pull-up stays at minimum length. At fast the array branch is 1.41 uA at code 0 and
       0.62 uA at code 13 (tables/retention_code_fast.csv), against 1.32 uA of follower and ladder, so a
       0.26 um pull-up would leave about 1.8 uA, still over the 1.5 uA stretch row. R26 later took the
       0.26 um pull-up as part of cutting the overhead.
   * - R17
     - The follower's bias scales as T/R, 2.24 times typical at fast.
     - medium
     - Budget the follower as T/R and size the entry boost for the slow corner.
     - Covered. The regulator bench prints bias_ua (now read as the bias resistor's voltage over a replica
       of it, so that it survives extraction) and core_ua at every corner, and startup at slow settles in
       4.29 us.
   * - R18
     - Active current was 195.5 uA against 180 uA.
     - high
     - Smaller sense amplifier, word line ended with sense enable in reads, smaller SAE and WP drivers, and a
       fix for 3.7 uA that flowed through the follower's output switches in active mode.
     - Covered. The access bench prints each block's current, and active_current is met (168.9 uA in the
       design run). The 160 uA design budget is missed, because control and write drivers were barely cut.
   * - R19
     - The startup deck stopped at its limit at slow and sf and measured settling to its own final level.
     - medium
     - Settling to 40 mV times the code at codes 0, 13 and 15, and a larger time step in the holds.
     - Covered by startup and startup_overshoot at every corner, about a minute a corner.
   * - R20
     - The README read "V0.401 uA" for VLADDER and left two status cells unfilled.
     - low
     - The text is corrected.
     - Reading the README.

Findings of the third pass
--------------------------

These came from the trim searches and the design runs of the third pass. Each has a note in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The follower does not hold VVSS under the kit's mismatch. The search at typical, 1.08 V, 125 C read
       VVSS up to 855 mV from code 0 at seed 2 and 1,080 mV at seed 4, and four of five seeds missed the
       15 mV band at most codes. At 1.2 V and 25 C the model bench saw VVSS rise past 0.7 V at seed 1.
     - high
     - The summing mirror's threshold error reached the input multiplied by its current over an input
       device's. The mirror halves are now twelve 0.13 um segments in series (5.6 um2 each), the A1 to B1
       replica that forced B1 to track GN is gone, the tail is 45 nA (the NMOS pair keeps 30 nA), the output
       stage is twice as large for phase margin, and a clamp on GP removes the wind-up against the footer
       (design notes, fourth pass).
     - The search at the five seeds, with the follower extracted, passed every code with VVSS within
       12.1 mV of its level (design notes, fifth pass); trim/codes.csv and the retention_mismatch row give
       each seed's code and its whole-macro result.
   * - R22
     - The trim digest changed with the folder the project sits in, so CI on a fresh clone refused every
       recorded code.
     - high
     - The digest takes its files in order of file name and reads the circuit sources, not signoff's
       netlist. Every die was searched again.
     - tests/test_trim_search.py and tests/test_retention.py (two project folders, two run folders).
   * - R23
     - The whole-macro check at slow stalled at the first clock edge, so make trim recorded nothing there.
     - medium
     - The retention bench retries a start-up stall with the access bench's other supply ramps.
     - make trim at slow (recorded with the 2.5 ns ramp).
   * - R24
     - The trim search deck's 20 ns step cap let a whole column or the whole array change state in one step,
       and the fs die kept code 8 from such a step.
     - high
     - The search deck caps the step at 8 ns, starts the enable buffers' inner nodes at their DC levels and
       runs a stalled deck again with gear.
     - Six of the failing decks held every cell with the 8 ns cap; every die was searched again on the final
       deck, and make forced_seed loses only the forced cell (design notes, fifth pass).
   * - R25
     - Under trap the retention sweep's branch currents rang from step to step (10 uA on the footer pin at
       typical), so the footer and array branches of the typical table were wrong.
     - medium
     - The sweep integrates with gear.
     - tests/test_retention_sweep.py checks the method; tables/retention_code_typical.csv and
       retention_code_fast.csv were made again with it.

Review of the corners and the drawn core
----------------------------------------

The design after the fifth pass (codes at the five nominal corners and three of five typical seeds, the
drawn and extracted retention core, the model, the sequencer's flow and the datasheet) was read again as
netlists, benches, tables and plots, with only the specification and the project at hand. Figures come from
the committed tables and the README unless a run is named. The crossing runs used ``signoff sim`` with a
configuration outside signoff/ that includes signoff/baril.toml and adds corners whose res and cap oppose
the MOS corner, on the schematic netlists. R36 to R40 belong to a review of a revised plan and are not
listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The retention mode costs more than it saves. At fast (1.32 V, 125 C) the array and bitlines on a
       grounded rail draw 1.93 uA (tables/retention_code_fast.csv, code 0: array 1.43, bitline path
       0.50 uA), and retention at code 13 draws 2.25 uA. The lifted rail saves 1.26 uA, while the follower
       and bias (0.87 uA) and the ladder (0.67 uA) add 1.54 uA. At typical the array draws 7.6 nA on its
       footer against 0.78 uA in retention.
     - high
     - Cut the overhead: follower and bias at most 0.25 uA at fast and 0.10 uA at typical, pull-ups long
       enough to cut the array term, and later a sampled reference that keeps the ladder off between
       refreshes.
     - Partly covered. The retention bench holds each die in standby (clock stopped, footer on, regulator
       off, VDD on) for 1.5 us before entry and prints that draw, branch by branch, beside the retention
       draw with VDD off, and the project row standby_ratio holds retention over standby at fast to 0.5.
       With the word-line clamps, the ladder's feed switch and 0.26 um pull-ups (chosen from
       tables/ioff_*.csv with the margins at every corner, every access row met again) it reads 0.448:
       2.22 uA against 4.96 uA (retention bench at fast, core extracted, seventh pass). The low-power
       follower is not built, and retention_current_stretch stays missed at 2.22 uA.
   * - R27
     - VDD draws 3.21 uA at fast in retention (whole-macro retention run, i_vdd_ua, and 2.67 uA on the
       search's retention path at every code), more than the whole retention figure, and the datasheet
       does not say so. REG_EN, FOOT_EN and TRIM are received on VDDARRAY, while the benches drive every
       supply from one level.
     - high
     - The periphery may be switched off in retention. Word-line clamps on VDDARRAY hold every word line at
       VSS while REG_EN is high, the retention pins are driven from the always-on domain at VDDARRAY's
       level, and Q is undefined while VDD is off.
     - spice/baril_wl_clamp.spice holds every word line at VSS from REG_EN on VDDARRAY. The retention bench
       takes VDD to 0 V over 20 ns once the start-up bound has passed and brings it back 1 us before the
       wake, holds and reads back both patterns, and prints VDD, VDDARRAY and VLADDER apart and the highest
       word line (wl_peak_mv). WEN and A now drive gates only, and the datasheet gives the pins received on
       VDDARRAY and Q undefined while VDD is off.
   * - R28
     - At fast MOS with slow resistors and capacitors (ff, res and cap at wcs), -40 C and 1.08 V, the
       regulator bench reads VVSS 17.06 mV from its code (13.6 mV at 1.2 V, 10.8 mV at 1.32 V), with the
       bias at 9.6 nA. ff with its own bcs resistors at -40 C and 1.08 V reads 6.27 mV.
     - medium
     - Mend the follower so that the error stays inside 15 mV wherever the bias is weakest (fast MOS,
       high-ohmic rhigh, cold), and keep the case as a row.
     - Kept as a row of the crossing configuration (R29), and listed on signoff/pending with its best
       figure.
   * - R29
     - The 'tool:' row for the R and C crossings is not true. A configuration outside signoff/ that
       includes signoff/baril.toml and adds [[corner]] entries with res and cap opposite to the process is
       accepted by ``signoff validate``, and ``signoff sim`` then loads, for example, mos_ff with res_wcs
       and cap_wcs. tools/rc_crossing.py re-implements that corner setting and judges figures itself.
     - medium
     - Replace tools/rc_crossing.py and its test by such a configuration, run outside CI by a make target,
       and drop the 'tool:' row.
     - A crossing configuration outside signoff/ that includes signoff/baril.toml, run by ``make
       crossings``. Its results are recorded in the design notes.
   * - R30
     - Outside retention the ladder draws about twice its specified current. With FOOT_EN high, XHOLD holds
       VREF at VSS and XRRAMP (1 MOhm) loads the selected tap. One run at typical, code 13, drew 0.768 uA
       from VLADDER with FOOT_EN high and 0.401 uA in retention.
     - medium
     - Open the ladder outside retention, and hold VREF at VSS with no DC path from the tap.
     - A PMOS feed switch on FOOT_EN in its own well on VLADDER opens the ladder outside retention, so every
       tap, the selector and VREF rest at 0 V. The regulator bench ends with a standby phase and prints
       ladder_idle_ua, held by the project row ladder_idle (at most 0.02 uA) at every corner.
   * - R31
     - The planted fault meant to move a figure of the model is a slip in the model bench (swapped rails in
       benches/model.py), not in a circuit. model_leakage compares 256 single cells with an array built from
       the same bitcell in the same deck, so a slip in the bitcell moves both sides.
     - medium
     - Plant a circuit slip that a designer could make and that moves model_leakage, for example one array
       row whose pull-down sources land on VSS.
     - A new [[fault]] in signoff/baril.toml, a patch to spice/baril_array.spice or its generator
       tools/gen_array.py, which must fail spec:model_leakage.
   * - R32
     - The README and the datasheet opened by saying that each die's code sits three codes below the first
       code at which it loses data. No die fails anywhere in the ladder's range (every search table passes
       codes 0 to 15, and the hold margin at code 15 is about 180 mV), so every die keeps 13 by default and
       the search only screens.
     - medium
     - Say so in the opening, and say that the search would find a failure point only on a die far weaker
       than the five seeds.
     - The openings of README.md and doc/datasheet.rst.
   * - R33
     - The comment on XBST in baril_vreg says its 0.5 um length leaks little, but an sg13_lv NMOS leaks more
       at 0.5 um than at 0.13 um (46.5 against 7.1 nA/um at fast, tables/ioff_fast.csv), because its
       threshold falls with length.
     - low
     - Minimum length or a stack, with the comment corrected, and every lengthened NMOS checked against
       that table.
     - Open. XBST and its comment are unchanged until the low-power follower is built. The regulator
       bench's bias current at fast will cover it.
   * - R34
     - R5's first half, a cell that passes the 2 us hold and fails a long one, lies in a window of about
       10 uV from the cell's fold, against a 40 mV code step and a margin of three codes.
     - low
     - Record R5's first half as shown negligible by that analysis.
     - R5 above. The fold analysis of the fourth pass is a note in the design notes ("Slow drift near the
       fold").
   * - R35
     - The design notes were a 2,389-line log of five passes, in which superseded figures stood beside
       current ones.
     - low
     - One short note per failure (symptom, cause, fix and the run that shows it), the current reason for
       each block and a table of bench run times. Superseded passes leave the file.
     - doc/design_notes.rst as rewritten.
   * - R41
     - The drawn retention core covers 37,176 um2 (follower 29,511, ladder 7,539, footer 126, signoff's
       figures in the core's configuration), more than the kit's whole 4 Kbit macro RM_IHPSG13_1P_256x16
       (236.8 by 118.78 um, 28,127 um2 from its LEF) and many times this macro's 256 cells. The follower is
       one row of devices 372 um long under one Metal3 track a net, and its bias carries about 1.2 mm of
       rhigh.
     - medium
     - A compact block: matched groups in common-centroid clusters, resistors folded into one serpentine
       block, rows stacked and local routing. A lower-current bias must not simply grow the resistor (a
       resistorless reference or the ladder's own current are options).
     - Open. The redrawn core is not built. Its target is at most 12,000 um2 from signoff's area figures.
   * - R42
     - The model's retention current at fast (2.306 uA, CI model bench, sample 1) agrees with the retention
       bench (2.254 uA) within 2.3 %, but partly by two errors that cancel. It leaves out the footer's off
       current (its footer term is the driver's 0.030 uA, against the macro's footer branch of 0.087 uA with
       VVSS across it), and its array term is 10 % above the macro's (0.677 against 0.618 uA, with an ideal
       VVSS source and bitlines at VDDARRAY in the model deck).
     - low
     - Give the model the footer's off current at the code's VVSS from a block run, and put the model's
       terms beside the retention bench's branches in the datasheet, branch by branch.
     - Open. The model's footer term and the branch table in the datasheet are not done.

Findings of the eighth pass
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R43
     - The offset bench split its input 70 mV below precharge, while a read leaves one bitline at VDDARRAY.
     - medium
     - Bench holds one bitline at VDDARRAY; weak tail, 1.3/0.2 um input pair.
     - sense_offset at five corners.
   * - R44
     - Phase margin 39.5 degrees at ff, 1.08 V, -40 C: a narrow tail-mirror copy lost its ratio.
     - high
     - Equal-unit tail mirror, 8/4 um summing sources, 0.115 pF Miller.
     - make phase_margin_extremes.
   * - R45
     - c_min came from a sweep with VDD on. With VDD off, code 0 draws 3.11 uA at fast.
     - low
     - The sweep switches VDD off; c_min is 1 (3.10 uA at code 0).
     - make retention_sweep; the C_MIN test.
   * - R46
     - The model figure predated the longer pull-ups. Active current holds for the access data only;
       all-flip writes and reads exceed 180 uA at typical.
     - low
     - Figures from the named CI run; the data named.
     - Datasheet text; not run.

Findings of the tenth pass
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R47
     - With each Q's 10 fF of wire, a review run with kit-buffered inputs read 181.1 uA at typical.
     - low
     - Access bench loads Q with its wire; PMOS cross pair one instance a side.
     - active_current on the access bench.
