Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a
second reading of the plan and the specification added four more cases. Every finding below was worked by hand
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
       now keeps the array (R12), and phase_margin is met at every corner (54.5 degrees at slow, code 10, in
       the design run of the third pass).
   * - R4
     - A retention bench that clocks through the wait and the hold costs 30 to 65 minutes a run, and ten such
       runs push CI past its limit.
     - high
     - CLK stops once retention is reported, and the bench holds for the start-up bound plus 2 us with no
       edges.
     - Covered. The retention bench stops CLK after the footer opens. One written run took 43 minutes of
       one core, and the cuts of R13 bring a die to 15.5 minutes (design notes).
   * - R5
     - A 2 us hold cannot show a statically unstable cell unless it is hot.
     - high
     - The search runs hot (125 C), where a statically unstable cell flips within the hold.
     - Partly covered. The search runs at 125 C and 1.08 V (see case C1 below). The forced-seed case is
       tests/cases/forced_seed/weak_cell.patch with make forced_seed: one cell with 0.30 V threshold shifts
       (17.5 to 19 sigma, since no seed-sized draw brings the failure point inside the ladder's range).
       make forced_seed passes on the final search deck: only that cell fails, from code 9, and the search
       keeps code 6 against 13 (design notes, fifth pass). At 25 C the cell already flips within the 2 us
       hold, and a cell survives 2 us only within about 10 uV of its fold, so the first half of the case (a
       2 us hold that passes where a long one fails) was not shown, and the item stays on signoff/pending.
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
     - Covered. make retention_sweep CORNER=fast records retention current against code
       (tables/retention_code_fast.csv): with the follower of the fourth pass 3.36 uA at code 0, 3.01 uA
       at code 1 and 2.79 uA at code 2, so c_min is 2 (it was 1 with the smaller follower of the third
       pass). trim_search.C_MIN holds it, a test holds the two equal, and the known-answer tables fail_at_5
       (code 2, kept) and fail_at_4 (code 1, rejected) run in both orders.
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
     - Covered by the sense_offset row over 30 seeds (7.82 mV). make offset300 ran 300 seeds and gave
       9.73 mV (tables/sense_offset_300.csv), under the 12 mV limit and over the 8 mV design budget, which
       stays open.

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
     - Partly covered. The stability deck runs the zero net load and 10 nA either side at codes 7 and 13,
       with the array capacitance in every run, but its full-load operating points still fail.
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

The first circuit was read as netlists, benches, notes and waveforms, and the revised plan went to one more
reader with only the specification, the plan and the project. The cases below come from measured runs of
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
       step cap (29 core-minutes a die), the CI retention bench, and the CI wall time.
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
       0.26 um pull-up would leave about 1.8 uA, still over the 1.5 uA stretch row.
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
