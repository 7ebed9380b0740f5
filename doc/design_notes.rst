Design notes
============

Each note is a failure met during design, with its cause and the fix. Bench run times are wall times on one
core of the 8-core machine unless a note says otherwise. Figures name the run that made them, and all of them
come from schematic simulation.

Macro benches
-------------

Operating point of the whole macro
   The first access run on the whole macro (``signoff sim signoff/baril.toml access --corner typical``, with a
   plain footer in place of the retention core) spent about 110 s in the operating point, which converged only
   by source stepping, and its transient then stopped at 2.9 ns with "timestep too small" at node clk. The
   operating point leaves the control's self-timed pulse loop and the latches in unsettled states. The macro
   benches now start from all nodes at 0 V (``uic``), and the sequencer's reset and the first writes set
   every state.

Run time of the whole macro
   A 2 ns slice of the access deck took 0.08 s a timepoint, almost all of it in the PSP model evaluation of
   about 4,000 devices (13,940 equations). With ``.tran 10p`` the step was capped at 10 ps, so 60 ns did not
   finish in 10 minutes. On a 60 ns slice from ``uic``, reltol 1e-4 with a 0.1 ns step cap took 219 s, reltol
   1e-3 took 111 s, and reltol 1e-3 with a 0.5 ns cap took 85 s (trapezoidal integration with a 0.2 ns cap,
   88 s). The access and retention decks therefore set reltol 1e-3 for themselves. The analog benches keep
   the configuration's 1e-4.

Array and columns
-----------------

Checkerboard state lost in the operating point
   The first benches/array_checkerboard.inc held only ``.nodeset`` lines. ngspice drops nodesets when it falls
   back to gmin stepping, which the write driver's flip-flop forces, so every cell came out metastable at
   about 0.56 V. The file now also sets ``.ic`` on each cell's high node only, so the low node still settles
   at VVSS however far VVSS is lifted. This was checked with the whole array, a write driver and VVSS at 0.4 V.

Sense-amplifier offset over budget
   The first amplifier (2 um tail, input pair 4 x 1.0/0.26 um, latch 1.2/0.26 um) gave a sigma of 15.3 mV
   over 30 seeds (``signoff sim signoff/baril.toml sense_offset --corner typical``, 6 min 09 s). Three causes
   were found. The amplifier outputs sat on top of the NAND stacks of the set-reset latch, so their load
   followed the stored bit and gave 29.8 mV of systematic offset. Moving them to the bottom of the stacks left
   0.68 mV. Q was read 0.75 ns after SAE, so slow decisions counted as offset, and it is now read 1.9 ns after
   SAE. The NMOS latch pair reached the input with a gain of 1.3. With a 1.0 um tail, input pairs of
   4 x 1.5/0.26 um a side (1.56 um2) and NMOS latch pairs of 2 x 1.5/0.3 um, the sigma is 6.46 mV
   (3 min 31 s with two cores). A 0.6 um tail gave 5.97 mV but 0.76 ns from SAE to Q at slow.

Write-driver stack leakage
   At 1.0 um the two-device stacks leaked 50 nA in all at the fast corner, the whole bitline-path budget. At
   0.6 um a write took 486 ps at slow. The stacks are 0.8 um, giving 40 nA and 398 ps.

Column figures
   One column (precharge, write driver, 16 cells, sense amplifier) in a scratch deck, 39 to 47 s a corner.
   Read current is the DC value with the word line fully on.

   ========================  ========  ======  ======  ======  ======
   Figure                    typical   slow    fast    sf      fs
   ========================  ========  ======  ======  ======  ======
   Cell read current (uA)    65.8      35.7    90.9    40.6    48.8
   SAE to Q, fall (ps)       379       639     287     509     494
   Write time (ps)           241       398     187     368     288
   ========================  ========  ======  ======  ======  ======

   The bitline carries 19.4 fF at typical, 7.1 fF of it from the sense amplifier. At the fast corner one cell
   leaks 7.45 nA into VVSS with VVSS at 0 V and 2.40 nA at 0.52 V, so the array leaks 0.61 uA at code 13
   against its 1.2 uA budget. At 0.52 V nearly all of it is pull-up leakage.

Control, decoder and sequencer
------------------------------

Reset test saw unknown outputs
   The Icarus reset test counted 4 unknown outputs because rst_n set to 0 in its declaration gives no falling
   edge, so the flip-flops never reset. The testbench now drives rst_n from unknown to 0.

Word line rose before precharge was released
   Both paths were four stages long and WLEN rose 24 ps before PCB. PCB is now a NOR and one large inverter,
   two stages, and rises 36 ps ahead at typical.

Delay chain too long
   The first chain had 12 stages and gave 0.6 ns (typical) and 0.78 ns (slow) from word line to SAE, with the
   bitline fully discharged. The cell reads several times the 20 uA the chain was sized for. It was cut to
   8 stages, and the access bench still measured 1152 mV of bitline differential at typical.

WP fell only 13 ps before PCB
   Two stages were added to the PCB release, giving 68 ps at typical.

Yosys scripts do not expand environment variables
   The first synthesis script (a .ys file) could not name the kit's Liberty by $PDK_ROOT and wrote out the
   path instead. It is now tools/synth_sequencer.tcl, run with ``yosys -c``, which reads ``$::env(PDK_ROOT)``
   and gives the same 77-cell netlist byte for byte.

Delay chain retuned to the cell
   The 8-stage chain at L = 0.26 um still left 548 to 997 mV of bitline differential at SAE. Its stages slow
   only 1.45 times from fast to slow (51 to 74 ps), while the cell's read current falls 2.4 times, so no
   length suits both ends. Minimum-length stages slow 2.25 times (20 to 45 ps), close to the cell and to the
   FO4 ratio in tables/fo4_fast.csv and tables/fo4_slow.csv. With six of them the differential at SAE is
   220 to 324 mV over typical, slow, fast, sf, fs and ss at 125 C (weakest sf), and clock-to-Q fell by 155 to
   260 ps, to 1.18 to 1.23 ns at typical and 1.91 to 1.99 ns at slow (scratch deck with one real column and
   capacitor estimates for the rest, 115 to 129 s a condition).

Write failed with the shorter pulse
   With the read timing alone the word line stayed up 0.35 ns at sf, and a write of a 1 into word 10 stalled
   at q = 0.42 V, qb = 0.51 V and fell back. Writes now end six stage delays after reads (XCH7 to XCH11 and
   XWRDONE), giving 0.61 ns at sf against the 0.32 ns a cell needs. The extension's load on the chain made
   reads 16 to 24 ps later until XCH5 and XCH6 were upsized.

Word line fell slower than it rose
   The falling edge made the word-line pulse 81 to 168 ps longer than WLEN's. Widening the four devices on
   that path (the NAND3 PMOS on WLEN, the high predecode buffer, the row NAND2 PMOS and the driver NMOS)
   turned it into 19 to 55 ps shorter, at a cost of 14 to 26 ps on the rising edge.

Sequencer at transistor level
   The synthesised sequencer has 77 cells and 840 transistors (15 sg13g2_dfrbpq_1). In a scratch deck at
   typical and 100 MHz (627 s for 860 ns), ready fell at the ret_req edge, reg_en rose one edge later, and
   foot_en fell 64.0 cycles after that. At wake reg_en fell and foot_en rose at one edge, with reg_en 30 ps
   ahead, so both sat below half supply for about 30 ps, in which VVSS rises by less than 1 mV.

Retention core
--------------

Follower settled at VVSS = VDD
   The bottom summing mirror was long-channel, with a gate-source voltage near 0.12 V, so the class-AB replica
   pulled both output gates together. The mirror is now 0.3/0.13 um with the cascode reference raised.

Output quiescent current too high
   0.28 to 0.41 uA in the output devices alone. They are now four times their replicas instead of eight, and
   follower and bias draw 0.297 uA in all at typical.

Bias core oscillated or died
   The first bias was a gate-source voltage across a 13.4 MOhm rhigh. The resistor's node capacitance and a
   start-up device that could only source sent any overshoot of the start-up kick to the zero-current state.
   It is now a beta multiplier of 25 nA, which starts in 11 ns at typical. Its current rises with temperature.

Operating points lose the array state
   Every operating point with the follower and the array fell back to gmin stepping and left all 256 cells
   metastable. Three causes were found on small decks. One lone rhigh with a source already forces gmin
   stepping (``rshunt=1e15`` cures it). The kit buffers that drive TRIM, REG_EN and FOOT_EN need nodesets on
   their outputs. The checkerboard's low-node guess of 0 V is wrong once VVSS is lifted. With nodesets at the
   VVSS level and on the follower's nodes, the operating point at code 13 converges directly in about 6 s.
   ngspice's transient operating point (``optran 1 0 0 50n 20u 0``) stopped with "timestep too small" after
   384 s. The nodesets were set at 25 C and 1.2 V, and at -40 C and at full load most low codes still lost
   the cells.

Start-up slower than its row
   At typical the follower settled VVSS in 5.80 us at code 13 and 5.98 us at code 15, against 5 us, with
   6.7 mV of overshoot (``signoff sim signoff/baril.toml startup --corner typical``, 4 min 09 s). It slews at
   about 0.15 V/us, 30 nA of tail into 0.2 pF of Miller capacitance. Both the slew rate and the unity-gain
   frequency scale with that current over that capacitance, and the margin is 57 to 59 degrees at codes 7 to
   15, so neither can be changed alone.

Retention bench
---------------

Clock source lost its edges late in the run
   The first retention run at code 13 (``signoff sim signoff/baril.toml trim --corner typical --at
   trim_code=13``) stopped at 16.09 us of its 16.7 us with "timestep too small" at the clock buffer, after
   42 min 53 s. The PWL times were printed with six significant digits, so near 16 us two points 25 ps apart
   came out equal. They are now printed with ten, and a test checks that every printed PWL time increases.

Run time
   That run took 42 min 53 s of one core for 16.1 us, with 2.2 us of it clocked (two writes of the pattern,
   two entries with their 64-cycle bias wait, two wakes and two read-backs) and two holds of 7 us. Ten such
   runs, for the five corners and the five typical seeds, cost about 430 core-minutes, so with the access runs
   CI would need well over an hour on 8 cores. The trim search costs 16 such runs for each die. This is the
   largest open cost of the design, and the design review's estimate of 30 to 65 minutes a run holds.

Regulator bench
---------------

Operating points replaced by a transient
   Because every operating point with the follower and the array lost the cell states, benches/regulator.sp
   is a transient from ``uic``, with the cells set by the checkerboard's ``.ic`` lines. The code steps from 0
   to 15 through kit buffers, 5 us with no bench load and 4 us with the load in each step, and VVSS is sampled
   10 ns before each step ends. Code steps took 4 to 5 us to settle within 0.1 mV and load steps 2.1 to
   3.4 us (8 us holds at 25 C and 1.2 V, which the bench's own samples match within 0.02 to 0.14 mV at
   codes 8 to 15). reltol 1e-3 stopped the run at 0.97 us with "timestep too small", so the bench keeps the
   configuration's 1e-4. A run takes about 77 s.

Bench load in the wrong direction
   The first transient version drew its 1.9 uA test load out of VVSS. The array's leakage flows into VVSS,
   and the follower must sink it, so the load now injects into VVSS. In a scratch run at 25 C and 1.2 V the
   injected load gave 7.3 mV of error at code 0, 2.0 mV at code 1 and at most 1.7 mV above that.

VVSS runs away at the fast corner and 125 C
   In the regulator bench at fast (``signoff sim signoff/baril.toml regulator --corner fast``), with the load
   still drawn out of VVSS, the follower held VVSS within 5 mV up to code 8 at 125 C and 1.32 V. Above that
   the error grew to 9.6 mV at code 9, 28 mV at code 11, 104 mV at code 12, 192 mV at code 13 and 613 mV at
   code 15, VVSS ended near 1.26 V and the cells lost their data. At -40 C and 25 C the fast corner stayed
   within 4.3 mV. The follower cannot sink the hot array's leakage at high codes. This is open: it fails
   retention at the fast corner whatever the trim code above 8.

Access bench
------------

Clock buffer stalled at -40 C
   With every supply stepped from 0 V under ``uic``, the access run at typical and -40 C stopped at 5.39 ns,
   the first clock edge, with "timestep too small" inside the kit's sg13g2_buf_8 that drives CLK
   (``signoff sim signoff/baril.toml access --corner typical``, the ``temp=-40`` point). On a 30 ns slice of
   the same deck the supplies ramped over 2 ns passed that edge, while the step failed again at 5.39 ns. Both
   macro benches now ramp their supplies over 2 ns.

Active current over its limit
   With the retuned chain and the write-driver clock gated to write cycles, the access run at typical
   printed 195.5 uA against 180 uA (158.8 uA from VDD, 35.9 uA from VDDARRAY), up from 189.9 uA before the
   retune. A breakdown run over 35 to 115 ns (the same deck with the macro's blocks at the top level and a
   ``.probe`` on each block's supply pin, 4 min 13 s) gave 63 uA in the sense amplifiers, 23 uA in the write
   drivers, 10 uA in the decoder and about 61 uA in the control block, from VDD, and 33 uA through the
   precharge and 3.6 uA into the retention core, from VDDARRAY. Against the architecture's budget of about
   90 uA, the sense amplifiers (16 uA budgeted) and the control block (20 uA budgeted) are each three times
   over. The sense amplifiers switch about 66 fF each per read, most of it in their large offset-driven input
   pair and in the Q driver. The control block drives PCB, SAE and WP across 16 columns (about 50 fF, 100 fF
   and 100 fF) and clocks six flip-flops every cycle. The 3.6 uA into the core while REG_EN is low has not
   been traced yet. This is open.

Slow corner stalled at the first clock edge
   With the supply ramp, the access run at slow (``signoff sim signoff/baril.toml access --corner slow``)
   still stopped at 5.87 ns at -40 C (slow and slow at -40 C), with "timestep too small" at the clock
   buffer, while slow at 125 C passed (0 errors, 1.98 ns, 234 mV, 170.2 uA, 17 min). On 30 ns slices of that
   deck, reltol 1e-4, trapezoidal integration, 150 ps clock edges and gmin = 1e-10 all failed between 5.87 and
   6.18 ns, and rshunt = 1e15 failed too. rshunt = 1e12 passed. A lone rhigh, whose thermal node has nothing
   else on it, was seen to need rshunt before (see the retention core notes), but which node stalls here was
   not found. Both macro benches set rshunt = 1e12, which draws at most a few nA over all the macro's nodes.

Start-up, three attempts
   The follower slewed at about 0.15 V/us, so start-up took 5.80 us at code 13 and 5.98 us at code 15 at
   typical. A timed bias boost was added: the bias resistor is split into 1.3 MOhm and 2.6 MOhm, and XBST
   shorts the larger part while a 0.2 pF timer node is high, so the whole bias runs at about three times its
   current after REG_EN rises. The timer is drained by a copy of the bias, so the boost lasts longer where
   the bias is weak (about 2.6 us at typical, 8 to 9 us at slow, 1.5 us at fast), and the branch draws
   nothing once it has drained.

   1. Timer drained straight from the bias mirror, 0.1 pF: 5.87 us at typical, code 15. The start-up kick
      emptied the timer in about 100 ns. The drain now waits for the kick to end (XTS, gated by S).
   2. Drain gated, 0.1 pF: 3.53 us at typical, code 15, with no overshoot. At slow the follower input itself
      rose with a time constant of about 1.9 us, because the ladder selector adds about 2 MOhm to the 1 MOhm
      ramp resistor, so no follower could settle in time behind the 0.5 pF ramp capacitor. It is now 0.1 pF,
      and the timer 0.2 pF.
   3. Final: ``signoff sim signoff/baril.toml startup --corner NAME``. Typical 2.35 us (overshoot 12.0 mV,
      263 s), fs 4.09 us (6.3 mV, 237 s), fast 7.08 us at code 15 (missed, 260 s). Slow and sf stopped at the
      bench's 20-minute limit after code 13, which had settled in 4.78 us (23.4 mV) at slow and 3.19 us
      (15.0 mV) at sf.

   At fast and fs the follower cannot sink at 125 C: its NMOS output gate stays at 0.27 to 0.29 V while VVSS
   climbs past VREF, and code 15 runs away at fast (0.82 V) with or without the boost. This is the same fault
   that the regulator bench shows at fast and 125 C. Quiescent current of follower and bias at typical is
   0.293 uA after the change (0.357 uA during the boost). The bias now reaches 90 % of its current 5 ns after
   REG_EN at slow and settles within 10 % of its boosted level by 0.43 us, inside the 640 ns wait. The
   stability run at typical (374 s) gave the same valid margins as before, 57.5 degrees at the lowest.

Stability bench still loses the array at full load
   At typical the operating point at full load loses the cells at codes 0 and 2 to 5, and the bench then
   prints pm_deg = -1000 on purpose. Its valid points give 58.8 to 70.7 degrees with no load over codes 1 to
   15 (unity gain at 230 to 415 kHz), 57.5 degrees at the lowest (code 7, 11 nA of net sourcing) and 80.7 to
   89.5 degrees at the valid full-load points. VVSS carries 0.36 pF, not the 0.8 pF the plan assumed.

Corners in CI
-------------

The one CI run of this state (``.ci/run`` on a clean clone of commit 4ef7b02) read every word back right at
every corner. Access time was 2.08 ns at slow and -40 C and 2.00 ns at 125 C, the smallest bitline
differential 203 mV (sf) and the active current at typical 195.5 uA. The stability deck printed -1000 at
every corner. At slow, fast, sf and fs its VVSS capacitance came out between 14 and 544 pF, against 0.36 pF
at typical, which shows that those operating points had lost the array cells, so none of those figures
means anything. The startup deck finished at typical (2.35 us), fast (7.08 us) and fs (4.09 us), and stopped
at its 20-minute limit at slow and sf. The spec check took 2598 s.
The planted fault (bitlines crossed into write driver 5) failed function_typical in 959 s. The whole CI run,
from the package installs to the last line (SIGNOFF OPEN), took 61 minutes on the 8-core machine, against an
aim of 30. Most of it is the seven access runs (17 to 20 minutes each), the two startup runs that reach their
20-minute limit, and the fault's access run after the spec check.


Second circuit
==============

The notes below come from the second design pass, which fixed the follower's sink at the fast corner, moved the
trim search onto the retention path alone, cut the bias wait and brought the active current under its limit.
Every figure is from schematic simulation.

Retention core
--------------

All figures below are from the schematic. Bench runs are ``signoff sim signoff/baril.toml BENCH --corner NAME
-j 1 --out build/sim/core/RUN``, one core each, and the wall times are of that one core. Scratch decks are
outside the tree, not kept (the follower alone in ``dc/dc.sp`` and ``dc/dbg.sp``, the core in active mode in
``dc/act_tran0.sp``), with the kit's corner sections and ``num_threads=1``.

Follower could not sink at the fast corner (R11)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure
   The follower alone, its VREF set to 40 mV times the code and its output loaded with a current into
   VVSS (``dc/dc.sp``, ff, 1.32 V, 125 C), read VVSS 12.6 mV high at code 11, 34.6 mV at code 13 and 708 mV
   at code 15 with no load at all, so the output NMOS was not the limit. Its gate stalled at 0.20 to 0.28 V
   because the loop had stopped working further back.

Cause
   Two weak-inversion diodes sat below 4 kT/q when hot. NT (the NMOS tail mirror, W/L = 1) was at 53 mV, so
   XNT2 ran at 1.8 times XNT1 and the NMOS pair took 123 nA against 91 nA from XPC1. BN was at 72 mV, so
   XNFP ran at twice its share and the output quiescent current rose to 0.54 uA. With the a1 branch
   starved, the floating source's NMOS half (XFN1) took the whole branch, which it does once the branch
   current falls below sqrt(2) times the XPFN current. XFP1 went off, a1 fell onto the NMOS tail node, XN2
   went into triode and the input pair had no differential gain left. At code 15 that is a second stable
   state with VVSS at 1.3 V.

Fix
   XNT1 and XNT2 are 0.5/4 um (NT at 0.14 V at fast). XBN1 and XBN2 are 0.5/8 and 4/8 um (BN at 0.14 V at
   fast). XNFP and XTD are half of XBN1 by length (0.5/16 um). A narrower copy (0.25/8 um) ran at 0.40,
   0.69 and 0.84 of XBN1 at slow, typical and fast, because of the narrow-width shift. XFN1 is 0.15 um like
   XAN, so it takes half the share it took at 0.3 um, and XFP1 stays on at every corner. The output NMOS is
   two 0.6/0.13 um devices, with XDN1 doubled to keep the class-AB ratio, because the array's own code-0
   leakage plus the bench load (3.8 uA at fast) left 13.4 mV of error with one.

Attempts
   1. Tail mirror at 0.5/4 um, XFN1 at 0.15 um, bias NMOS at L = 8 um with XNFP and XTD at 0.25/8 um, in
      ``dc/dc.sp``. Every code held at every corner (at most 9.5 mV at fast, code 0, 1.9 uA), but XNFP ran at
      0.40 to 0.84 of XBN1 across the corners and follower plus bias drew 0.75 uA at fast.
   2. XNFP and XTD at 0.5/16 um. ``regulator --corner fast`` (run reg_fast1, 587 s): 13.43 mV at 125 C and
      1.08 V (code 0 with the bench load), 13.21 mV at the corner's own 1.32 V. ``regulator --corner typical``
      (reg_typ1, 612 s): 11.73 mV at 125 C and 1.08 V. Met, with little margin at code 0.
   3. Two output NMOS devices and XDN1 doubled. ``regulator --corner fast`` (reg_fast2, 585 s): 10.37 mV at
      125 C and 1.08 V, 10.17 mV at the corner's own point. ``regulator --corner typical`` (reg_typ2, 610 s):
      vvss_accuracy 9.24 mV at 125 C and 1.08 V (nine points 8.18 to 9.24 mV), 8.33 mV at 25 C and 1.2 V,
      ladder 0.4005 uA.

   A one-input deck at one ``op`` showed that the doubled output costs almost nothing at fast (0.70 uA
   with one or two), while one 1.2 um device with a 0.3 um XDN1 drew 0.86 uA, again from the narrow-width
   shift between the two widths.

Current into the core in active mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure
   With REG_EN low, FOOT_EN high and code 13 at typical, the core drew 3.72 uA from VDDARRAY on average
   over 35 to 115 ns after a 2 ns supply ramp (``dc/act_tran0.sp``, the core alone, 12 s). A 1 mA read
   bounce on VVSS every 10 ns did not change it (3.73 uA). The operating point drew only 23 nA, so the
   current was the tail of a slow settling, 5.7 uA at 40 ns and 2.6 uA at 100 ns.

Cause
   With each supply on its own source the current was all in the follower, and all of it in XGP (2.64 uA
   at 100 ns). XGP holds GP at VDDARRAY and XGN holds GN at VSS, but VFP is only pulled up by the XDP2 and
   XDP1 diodes once XNFP is off, and it rises slowly. Until it does, XAP conducts from GP to GN, straight
   between the two off switches. The same happens at every exit from retention, where VFP starts from its
   biased level near 0.48 V.

Fix
   XOFP parks VFP at VDDARRAY and XOFN parks VFN at VSS while REG_EN is low, so XAP and XAN are off at
   once.

Stability bench operating points (R12)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure
   The deck's operating points lost the array at full load and at most corners, and printed -1000.

Cause
   Three faults were found. (1) The operating point needs Newton to converge directly from the
   nodesets, because gmin stepping leaves every cell metastable (VVSS near 0.24 V, both nodes near
   0.71 V at typical). Even the follower alone took gmin stepping from a zero guess. (2) With guesses
   from a settled transient, code 0 still failed. TN and NT sit on off devices once VREF is below the
   tail switch's level, so the transient's TN (0.22 V) was far from its DC value (0.10 V), and that one
   guess sent Newton away. Without nodesets on TN and NT the same point converged directly and every cell
   held. (3) A vector made with ``let`` in one plot is not seen from another. The trim bits were made in
   the AC plot of the code before and read in the transient's plot, where code 0's bits still stood, so
   every code after 0 ran at code 0.

Fix
   benches/stability.sp starts with one transient from the checkerboard under ``uic``, with the loop
   closed (the 1 GH break and the 1 F injection capacitor are shrunk by ``alter`` for it), stepping the
   codes as the regulator bench does with the full fast-corner load in the second part of every step
   (tlead 8 us, 3 us a part). Before every operating point the deck takes every follower node except TN
   and NT, VVSS, VREF and both storage nodes of cell 0,0 from the end of the matching part, hands them to
   the operating point as nodesets (benches/array_checkerboard_op.inc, typed out by tools/gen_array.py,
   takes both storage nodes from ns_low and ns_high), and runs ``op`` with ``itl1=1000``. Every cell's
   split is then checked against its own supply (VDDARRAY minus VVSS), and the deck fails under half. The
   sweep starts at 1 Hz, because at code 0 the loop crosses unity near 9 kHz. The VVSS capacitance is now
   the load admittance's imaginary part over omega at 100 kHz (the old figure divided the current alone,
   without the AC voltage of VVSS). A point whose loop gain stays below unity at every frequency is printed
   and counted (points_below_unity) rather than judged.

Start-up bench (R19)
~~~~~~~~~~~~~~~~~~~~

Failure
   The startup deck measured settling to its own final level, ran codes 13 and 15 only and passed its
   20-minute limit at slow and sf. With the old 640 ns FOOT_EN delay it no longer matched the sequencer's
   shortened bias wait.

Fix
   benches/startup.sp now runs codes 0, 13 and 15 from the active-mode operating point. REG_EN rises at
   10 ns and FOOT_EN falls at 160 ns, 150 ns later. Settling is the last time VVSS crosses 15 mV from
   40 mV times the code, VVSS must end inside that band, and a code that never leaves the band after the
   hand-over counts as settled at FOOT_EN. Overshoot is the peak of VVSS above 40 mV times the code after
   FOOT_EN falls. The bias start-up is REG_EN rising to XBN1 at 90 % of its current at the end of the run.
   The deck also prints the smaller split of two sampled cells at the end.

   The run time was set by the step. ``tran 2n 6.5u`` capped the timestep at 2 ns, and the slow corner did
   not finish code 13 in 8 minutes. With ``tran 5n 6.5u 0 50n`` and KLU the slow corner took 54 s for all
   three codes. Two more faults were found on the way. A device current saved before ``reset`` is not
   saved by the next run (a two-device deck showed the same), so the saves follow the reset. A meas at
   the run's last time point fails, so the bias is read 10 ns before it.

Regulator bench
~~~~~~~~~~~~~~~

benches/regulator.sp now feeds the core from its own VDDARRAY source and prints core_ua (the core's
VDDARRAY current at code 13 with no bench load) and bias_ua (XBN1's current at the same time), beside
vvss_error_mv and ladder_ua. The row vvss_error_corners holds vvss_error_mv to 15 mV at every corner.
signoff runs the bench at the corner's own point and at the nine supply and temperature points of
vvss_accuracy, so a corner is ten runs of about a minute each.

Results with the final follower (``signoff sim signoff/baril.toml regulator --corner NAME -j 1``).

==========  ==============  ===================  ========  ========  ==========  =====
Corner      error at the    worst of the nine    core      bias      ladder      wall
            corner's point  points (where)       (uA)      (nA)      (uA)        (s)
==========  ==============  ===================  ========  ========  ==========  =====
typical     8.33 mV         9.24 mV (125 C, 1.08 V)  0.263  21.6     0.4005      610
slow        11.01 mV        11.01 mV (-40 C, 1.08 V) 0.143  13.4     0.277       584
fast        10.17 mV        10.37 mV (125 C, 1.08 V) 0.694  55.1     0.675       585
fs          9.19 mV         10.82 mV (-40 C, 1.08 V) 0.443  37.2     0.506       573
==========  ==============  ===================  ========  ========  ==========  =====

The largest error is at code 0 with the bench load, where VVSS sits at VSS and the output NMOS is in
triode. Above code 1 every code stays within about 1 mV at every corner. core_ua includes the ladder
selector and the footer's gate driver besides follower and bias. At fast it is 0.69 uA, a little over the
0.66 uA line of the architecture's budget, because the output quiescent current scales faster than the
bias (about 0.2 uA of the 0.69 uA). With the array's 0.61 uA at code 13 and the ladder's 0.67 uA, that is
about 2.0 uA against the 3 uA retention limit at fast.

Stability bench run time
   The first full version (3 us parts, sweep from 1 Hz at 8 points a decade, a separate operating point
   for every load) passed 10 minutes at typical after code 12 (run stab_typ4, 601 s) and at slow after code
   13 (stab_slow1, 601 s). It then got KLU, 2 us parts and a sweep from 100 Hz at 5 points a decade, and
   the zero net load point reuses the unloaded point's guesses without a reset. A smallest-split
   B source for each row and one for the array (benches/array_checkerboard_op.inc) replaced a 256-cell
   loop in the control language, which took 2.8 s a point. A single ``op`` with the loop, and the ``ac``
   sweep, took about 2 s each at typical, and every ``reset`` about 2.5 s.

   A version that also reused the unloaded guesses for the full load, with no reset, and a transient
   without load parts was tried at slow on codes 0, 7, 13 and 15 (a scratch copy of the deck, 295 s). It
   lost the cells at code 0 (from guesses taken 2 us after the lead) and at code 7 with the full load, so
   it was dropped, and the full load keeps its own guesses and reset.

Start-up results (``signoff sim signoff/baril.toml startup --corner NAME -j 1``), the largest settling and
overshoot over codes 0, 13 and 15, and the bias start-up (REG_EN rising to 90 % of the bias current).

==========  ===================  ===================  ============  ====
Corner      settling             overshoot            bias start    wall
==========  ===================  ===================  ============  ====
slow        4.29 us (code 13)    17.0 mV (code 0)     6.5 ns        54 s
fast        0.61 us (code 13)    37.8 mV (code 0)     2.6 ns        58 s
fs          1.00 us (code 15)    21.0 mV (code 0)     5.0 ns        62 s
sf          2.61 us (code 15)    39.4 mV (code 0)     4.7 ns        54 s
==========  ===================  ===================  ============  ====

At typical the deck ran before its last two fixes (run start_typ1, 285 s, 2 ns step, bias not read):
1.78 us (code 15) and 20.4 mV (code 0). The bias reaches 90 % of its current 6.5 ns after REG_EN at slow,
so the 150 ns FOOT_EN delay, and any bias wait of a few tens of cycles at 100 MHz, covers it many times
over.

Open: code 0 overshoot
   The code-0 overshoot is 39.4 mV at sf and 37.8 mV at fast, against 40 mV. At sf (-40 C) the array
   leaks almost nothing, so the peak is not the follower picking up the leakage. It is the follower's
   state during the hold: with the footer on and VREF held at VSS, the follower's own offset decides
   whether its output rests sourcing or sinking, and if it sources, VVSS jumps when the footer lets go.
   A clamp that holds GP at VDDARRAY while FOOT_EN is high would remove it, but it needs FOOT_EN on
   baril_vreg, a port change that the retention and trim benches also see, so it was not made before
   the circuit files were frozen.

Stability results (``signoff sim signoff/baril.toml stability --corner NAME -j 1``)
   fast (stab_fast1, 553 s, all 16 codes): phase_margin 64.7 degrees at code 15 with the zero net load,
   VVSS capacitance 0.61 pF beside it, every cell held, one point (code 0, zero net load) below unity
   everywhere. slow and sf (stab_slow2, stab_sf2) stopped at their 10-minute limit at codes 13 and 14, with
   54.5 degrees (slow, code 10, zero net load, 0.60 pF) and 57.5 degrees (sf, code 9, 0.62 pF) at the
   lowest of the points reached, and both lost the cells at code 0 (VVSS not yet back at its level when
   the 8 us lead ended at -40 C). The regulator bench holds code 0 for 12 us for the same reason, and the
   deck now does too, but that version was not run. typical (stab_typ4, earlier settings, codes 0 to 12):
   63.6 degrees at code 8 and every cell held. fs was stopped unfinished. The bench's limit is now 15
   minutes, against the 10-minute target, which is missed.

   fs (stab_fs2, stopped by hand before its limit): 62.2 degrees at code 15 at the lowest of the points
   reached, every cell held.

Active-mode current after the fix
   The same deck with the final follower (``dc/act_tran0.sp``, typical, 12 s) draws 2.5 nA from VDDARRAY
   over 35 to 115 ns, against 3.72 uA before.

Retention and trim search
-------------------------

All figures below come from schematic simulation on this machine, one core a run unless stated.

Bias wait
~~~~~~~~~

Bias start-up at the slow corner
   A scratch deck held the retention core alone at the slow corner (ss, rhigh and cmim at wcs, 1.08 V) with
   the footer on, raised REG_EN through a kit sg13g2_buf_1 at 10 ns and read the bias current as the voltage
   across the 1.3 MOhm part of the bias resistor (two scratch decks, not kept,
   ``ngspice -b``, 11 s each). Referred to REG_EN's half-supply crossing, the bias reached 90 % of its
   boosted level after 3.2 ns at -40 C and 3.4 ns at 125 C. The start-up kick then carries it to 2.7 to 3.1
   times that level, and it comes back within 10 % of it by 0.43 us (-40 C) and 0.20 us (125 C). After the
   first 14 ns the bias never fell below 0.98 times its boosted level at either temperature, so the wait only
   has to cover the rise, and the overshoot helps the follower.

BIAS_CYCLES from 64 to 16
   16 cycles at 100 MHz are 160 ns, about 47 times the measured 90 % point, and the wait no longer costs 128
   clock edges a retention run (two entries). The parameter changed together in rtl/baril_sequencer.sv,
   tools/stimulus.py and the Icarus testbench. ``python3 tb/run_sequencer_tb.py`` after ``make all``:
   failures = 0, reset_unknowns = 0; the testbench still checks that REG_EN rises one edge after the request,
   FOOT_EN falls BIAS_CYCLES edges later, both change at one wake edge, and reset gives FOOT_EN high and
   REG_EN low. Yosys now maps the sequencer to 61 cells (77 before, the counter is two bits shorter).

Trim search
~~~~~~~~~~~

Search on the retention path alone
   The search bench (benches/retention_search.py, bench trim_search) holds one code and one pattern a run. It
   keeps every block of baril_macro that touches a bitline or VVSS in retention: the array, the 16 precharge
   units, write drivers and sense amplifiers, the row decoder and the retention core. The control block is
   taken out, and its outputs sit at their idle levels with CLK stopped low (PCB, WLEN, WP, DCLK and SAE low),
   held by kit tie cells. D carries the last word written. REG_EN and FOOT_EN come from PWL sources with
   50 ps edges through kit buffers: REG_EN rises at 50 ns, FOOT_EN falls 16 cycles later, the hold lasts the
   5 us start-up bound plus 2 us, and both change at one wake edge. The run ends 80 ns (the 8 wake cycles)
   after the wake. Every storage node is placed by ``.ic`` as the write leaves it, the bitlines at VDDARRAY,
   and FOOT_EN, REG_EN and VVSS in their active-mode state, because from ``uic`` the follower's output PMOS
   is on for the first few picoseconds and lifted VVSS to 0.30 V before the enable settled.

   A cell fails when its storage nodes have the wrong sign 1 ns before the wake, or less than half the supply
   of the right sign 1 ns before the end of the run. A VVSS more than 15 mV from 40 mV x code at any point
   from 5 us after REG_EN to the wake stops the run with an error and writes no result, so make trim cannot
   record the follower's limit as the die's. The run's result carries the same netlist and model digest as
   the retention bench (both list the same cells and use retention_sources()).

Search run time
   ``signoff sim signoff/baril.toml trim_search --corner typical --at trim_code=13 --at pattern=0 --at vdd=1.08
   --at temp=125 -j 1``: 37.7 s wall for the whole command, 484 timepoints, errors = 0, VVSS within 3.3 mV
   of 520 mV. Code 15 with the inverse: 30.9 s, errors = 0, 4.8 mV. The hold needs few points because
   nothing switches in it and the step may grow to 20 ns.

Full search at typical
   ``signoff sim signoff/baril.toml trim_search --corner typical --at trim_code=0,...,15 --at pattern=0,1 --at
   vdd=1.08 --at temp=125 -j 1``: 32 runs in 16 min 26 s on one core (30.8 s a run), against the budget of 40
   core-minutes a die. No cell failed at any code with either pattern, and VVSS stayed within 0.2 to 4.8 mV of
   its code in every hold (4.8 mV at codes 0 and 15). The search therefore gives 13 at typical.

The search bench has not yet seen a cell flip
   No run of this design has lost a cell, so the bench's failure path is covered by the pytest cases only. An
   attempt to force failures by lowering the supply at code 15 (125 C) showed how far the cells hold: at
   VDDARRAY = 0.75 V (0.15 V across the cells) every cell held with VVSS within 7.4 mV, and at 0.66 V and
   0.63 V the follower let VVSS sag 32 and 60 mV below 0.60 V, which stopped both runs with the bench error
   as intended. Read from those raw files anyway, every cell still held. These runs are at supplies outside
   the specification and only show the judge at work.

Netlist digest named the bench
   The first whole-macro run and the search printed different digests for one netlist, because signoff writes
   "The cells of bench NAME" as the first line of $SIGNOFF_NETLIST. The digest now leaves comment lines of the
   netlist out, and a test checks that the trim, trim_search and retention netlists of one cell set agree.

Hold margin against VVSS
   ``make hold_margin`` (tools/hold_margin.py, 5.6 s on one core) breaks the loop of one bitcell, with its
   access devices off on precharged bitlines, sweeps both halves at VDDARRAY = 1.08 V for VVSS = 40 mV x code,
   and writes the side of the smaller butterfly square to tools/hold_margin.csv. At typical the margin falls
   from 411.5 mV at code 0 to 180.0 mV at code 15 at 125 C, and from 465.0 to 200.4 mV at -40 C (nominal
   devices). Over mismatch seeds 1 to 5 of this one cell it is 167.6 to 177.9 mV at code 15 and 125 C, and
   188.8 to 199.1 mV at -40 C. No cell reaches zero margin inside the ladder's range, so the failure point
   lies above code 15 on every die measured, and the search returns 13. The seeds are draws of one cell on
   its own, not the cells of the macro at the same seed.

Whole-macro retention run
~~~~~~~~~~~~~~~~~~~~~~~~~

KLU in the whole-macro run
   The written program (both patterns written, held and read back, 124 clock edges with the 16-cycle wait) at
   code 13, typical, 1.08 V and 125 C: with ``.options klu``, ``signoff sim signoff/baril.toml trim --corner
   typical --at trim_code=13 --at vdd=1.08 --at temp=125 -j 1`` took 19 min 38 s for the whole command (11,992
   timepoints, errors = 0, 1.10 uA in retention). The same deck without KLU, run by hand with ngspice, took
   23 min 34 s (11,984 timepoints), so KLU is 1.20 times faster here and stays in. The bias wait of 64 cycles
   had cost 42 min 53 s for 220 edges before.

Where the timepoints go
   Of those 11,992 points, the two writes of the pattern took 1,637 and 1,495, the entries (18 edges each)
   1,001 and 910, the wakes and read-backs 2,054 and 2,095, and each 7 us hold 1,400. The holds were held to
   the 5 ns step limit of ``.tran 5n``. The step limit is now 20 ns (``.tran 5n T 0 20n``), as in the search.

CI run time over its budget with writes
   The retention bench of CI must stay within 15 minutes of one core. The written program took 19 min 38 s
   with KLU at 1.08 V and 125 C (11,992 timepoints), and 9,882 timepoints once the hold step limit was raised
   to 20 ns (the first make trim check run). The writes of the two patterns alone cost about 3,100 points.
   The CI bench now runs one ngspice run a pattern, each started from its pattern placed by ``.ic`` on every
   storage node, with VDDARRAY and VLADDER up from t = 0 as in the regulator bench (the logic supplies still
   ramp over 2 ns). The last word is placed inverted and written at the retention request, so the write in
   flight at entry must still flip it. A run then has 49 clock edges. make trim's check keeps the written
   program, because it confirms the search table on the whole macro as a write leaves it.

KLU stopped a typical run at the regulator's enable
   The placed checkerboard with KLU at typical (1.2 V, 25 C), run by hand with ngspice, had not finished after
   17 min and was stopped. A 60 ns slice of it stopped at 47.8 ns, where REG_EN rises, with "timestep too
   small" (reported at the footer's probe branch, and at the follower's once that probe was removed). The same
   slice without KLU ran through in 64 s. KLU is left out of the retention deck, although it was 1.2 times
   faster on the written program at 125 C. One failure mode in a CI bench costs more than the 20 %.

Search at the fast corner, one pattern
   ``signoff sim signoff/baril.toml trim_search --corner fast --at trim_code=0,4,8,9,10,11,12,13,14,15 --at
   pattern=0 --at vdd=1.08 --at temp=125 -j 1`` (checkerboard only, 10 runs): no cell failed, and the present
   follower held VVSS within 1.1 to 1.4 mV of its code from code 4 to 15 (7.9 mV at code 0). The runaway
   above code 8 that the first follower showed at fast and 125 C is gone at 1.08 V. The inverse and the full
   make trim at fast were not run.

Clock buffer stopped at the start, slow and -40 C
   60 ns slices of the retention decks at slow (1.08 V, -40 C), run by hand with ngspice. The written deck as
   it was (every supply ramped over 2 ns, ``.tran 5n``) stopped at 0.77 ns with "timestep too small" at
   xclk_buffer.net1, the kit buffer that drives CLK. With a 0.2 ns print step (``.tran 0.2n T 0 20n``, the
   first steps follow it) it ran through (516 points, 85 s). The placed deck with VDDARRAY steady and the
   logic supplies ramped stopped at 1.35 ns at typical (2 ns ramp) and at 2.5 to 2.6 ns at slow (5 ns ramp,
   either print step). With every supply up from t = 0, as in the regulator and search benches, it ran
   through at slow (404 points, 58 s) and at typical (399 points). The retention deck therefore uses
   ``.tran 0.2n``, the written program keeps its 2 ns ramp, and a placed run starts with every supply up.
   The written deck at typical and the placed deck at sf were not sliced.

CI retention run time, first placed runs
   The inverse, placed, at typical (1.2 V, 25 C), code 13, logic supplies ramped over 2 ns and ``.tran 5n``,
   run by hand with ngspice: 9 min 02 s, 3,782 timepoints, errors = 0, i_retention_ua = 0.665 (array 0.0016,
   bitline path 0.0006, follower and bias 0.262, ladder 0.401), VVSS 520.2 mV, within 0.24 mV of its code.
   Both patterns would take about 18 minutes, over the 15-minute budget.

CI retention run time, final deck
   The final placed decks (every supply up from t = 0, ``.tran 0.2n T 0 20n``, no KLU), run by hand with
   ngspice on the netlist of 17:10 at code 13. Typical (1.2 V, 25 C): checkerboard 7 min 39 s (3,772
   timepoints), inverse 7 min 36 s, so 15 min 15 s for the pair, just over the 15-minute budget. Both read
   back with errors = 0, i_retention_ua = 0.665, VVSS 520.2 mV (0.24 mV from its code). Slow (1.08 V, -40 C),
   checkerboard only: 8 min 14 s, 3,832 timepoints, errors = 0, VVSS within 6.3 mV, 0.421 uA. The bench's
   minutes are set to 30. The budget stays open: the remaining lever is KLU (1.2 times faster on the written
   program) once the stop at the regulator's enable is understood.

make trim
~~~~~~~~~

make trim at typical
   ``time make trim CORNER=typical JOBS=2``: 30 min 58 s wall, 38 min 16 s of CPU. The search (32 runs on 2
   cores) took about 8.5 minutes and found no failing code, so the table gives 13 and the check runs at 15.
   The check, ``signoff sim signoff/baril.toml trim --corner typical --at vdd=1.08 --at temp=125`` with both
   patterns written, held and read back (no KLU, ``.tran 5n``, 2 ns ramps), took about 22 minutes: errors = 0,
   i_retention_ua = 1.006 (array 0.047, bitline path 0.010, follower and bias 0.434, ladder 0.506, selector
   0.004, footer 0.024), VVSS 599.98 mV. It agrees with the table, and trim/codes.csv holds typical, nominal,
   13. The first attempt (28 min 13 s) stopped at the recording step because the branch names were looked up
   as NAME#branch, where the raw file holds i(NAME:PORT); both spellings are now accepted and tested.
   The integrator's run after the freeze uses the ``.tran 0.2n`` deck of the check, which was not timed.

Retention bench at typical through signoff
   ``signoff sim signoff/baril.toml retention --corner typical -j 1`` on the code from make trim: 15 min 29.5 s
   wall for the command (checkerboard 7 min 36 s, inverse 7 min 51 s, 3,772 timepoints each), row retention
   met with errors = 0, i_retention_ua = 0.665 (array 0.0016, bitline path 0.0006, follower and bias 0.262,
   ladder 0.401, selector 0.0001, footer 0.0003), i_vdd_ua = 0.016, VVSS 520.24 mV (0.24 mV from code 13).
   The five mismatch seeds of retention_mismatch stopped at once, because trim/codes.csv has no row for them
   (``make trim CORNER=typical SAMPLES=5`` was not run). No other corner was searched or recorded.

Not run
   make trim at slow, fast, sf, fs and at the five seeds; the inverse at fast; the written check deck at
   ``.tran 0.2n``; the placed decks at fast, sf and fs; KLU on the placed deck past its failure.

Columns, control and active current
-----------------------------------

All figures come from schematic simulation on this machine, one core a run. Slice runs are the access deck
cut at 120 ns, with its figures and block currents taken over 35 to 115 ns (four write and read pairs)
instead of the bench's 35 to 355 ns. They were made by a scratch driver around ``benches/access.py``
(``run_slice.py``, not kept), with the kit's corner libraries and no
mismatch. Offset runs used the sense_offset deck that signoff writes for a sample, with the amplifier
swapped and the seed set (a scratch script, not kept, seeds 1 to 30, sigma with n - 1). On the present
amplifier it gave 6.457 mV, the figure of the sense_offset row.

Block currents in the access bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Probes cannot reach into the macro
   ngspice 45 places ``.probe`` only on top-level instances. ``.probe i(xmacro.xsense0,5)`` prints "Could
   not find the instance line" and is dropped. The access bench is therefore a command bench
   (``benches/access.py``), like the retention bench. It reads ``spice/baril_macro.spice``, renames its
   ports to the bench nets and places its blocks at the top, then probes every pin that meets VDD,
   VDDARRAY or VLADDER (53 probes). Because the macro file is read at run time, the planted fault on that
   file still reaches the bench. ``benches/access_post.py`` sums the probes into sense amplifiers, write
   drivers, decoder, control, precharge, array and retention core, and fails when a group has no probe,
   when a probe fits no group or when the groups miss the supply total by more than 0.05 uA.

   Baseline slice at typical (``run_slice.py base_typ``, 3 min 15 s): 195.8 uA in all, sense amplifiers
   63.0, write drivers 22.9, decoder 10.4, control 61.0, precharge 32.8, array 1.3 and core 4.5 uA. The
   whole bench printed 195.5 uA before, so the slice stands in for it.

KLU
   The baseline slice with ``.options klu`` stopped at 2.24 ns with "timestep too small" at the clock
   buffer (``run_slice.py base_typ_klu --klu``), before the checkerboard start described below. On the
   final circuit with the checkerboard start, the slice ran in 3 min 01 s without KLU (``run_slice.py
   D_typ``) and had not finished after 23 min 48 s with it (``D_typ_klu --klu``), when it was stopped.
   KLU was not kept.

Active current
~~~~~~~~~~~~~~

Control breakdown
   A slice with the control block flattened and each gate's VDD probed (``run_slice.py A_ctl --flatctl``,
   typical, 3 min 03 s, first design step below) gave 59.9 uA: WP driver 9.9, PCB 9.8, SAE 7.9,
   flip-flops 6.7 (3.9 of it the access flip-flop, whose output drives the PCB gate), clock phases 5.1,
   start and delay chain 5.6, release chain 4.1, write clock 3.8, word-line enable 3.7, done logic 3.3.
   No single gate dominates.

Design steps
   Figures are slice runs unless a full bench run is named, offsets are 30 seeds at typical.

   1. Amplifier at about 0.65 times its area (input pair 4 x 1.0/0.26 um, NMOS latch 2 x 1.0/0.3 um,
      PMOS latch 0.8/0.26 um, resets 0.3 um), the read word line ended from chain4, SAE driver 3.0/4.5 um:
      170.2 uA at typical (``run_slice.py A_typ``, 3 min 08 s), amplifiers
      44.9, precharge 26.5, control 59.9 uA. Lowest read bitline 0.41 V (0.25 V before), 360 mV at SAE.
      sf 154.4 uA, 269 mV at SAE. Offset 9.38 mV (3 min 52 s), over the 8 mV budget.
   2. Word line ended from chain2: 16 wrong bits at typical and 56 at sf, 0.1 mV at SAE. The word-line
      pulse is set by WLEN's width (rise two stages after the access pulse, fall three stages after the
      tap), and chain2 left it three stage delays wide, so the cells never drove the bitlines. Back to
      chain4.
   3. Offset sweep on the amplifier alone: input pair shrunk with the latch kept, 8.31 mV; latch shrunk with
      the pair kept, 7.73 mV; 0.6 um tail, 8.47 mV (step 1 sizes) and 7.63 mV (pair shrunk, latch kept).
   4. Pair shrunk, latch kept, 0.6 um tail, WP driver 2.4/4.0 um: typical 175.0 uA (amplifiers 50.8),
      sf 156.1 uA and 261 mV at SAE. Slow at -40 C stalled at 5.87 ns with rshunt = 1e12 and ran at 1e11
      (152.7 uA, 301 mV), fast stalled at 1.50 ns with both.
   5. Final: input pair 4 x 1.0/0.26 um (1.04 um2), NMOS latch 2 x 1.2/0.3 um (0.72 um2), PMOS latch
      1.0/0.26 um, 0.5 um tail, resets 0.3 um, with the control of step 4. Offset 7.82 mV on the scratch
      runner (4 min 05 s). All six conditions ran their first 12 ns on the scratch deck.

Word line ended with sense enable
   In a read WLEN now falls from chain4 through a NAND2 with the read flag and a NAND3 in place of the
   former NAND2, so the word line falls about when SAE rises. Writes still end through write_done, and
   the write pulse is unchanged. At typical the bitline still falls from 0.89 V at SAE to 0.42 V,
   about 0.1 ns of full cell current plus the word line's falling edge.

Start-up stalls of the flattened bench
   With the blocks at the top level, the transient stalled with "timestep too small", reported at the
   clock buffer (xclk_buffer.net1 or clk), at 1.39, 1.50, 1.61, 2.13, 2.15, 2.24, 5.87 and 6.20 ns in
   the runs so far. The point moved with any change to the netlist, the include order or the stop time, so
   a deck cut short is no test of it. With ``stop when time > 12n`` added before ``run``, the full deck
   repeats its stall exactly and costs about a minute, and this was used for the tries below. The full run
   at slow and -40 C (``signoff sim signoff/baril.toml access --corner slow --at temp=-40 -j 1 --out
   build/sim/columns/acc_slowc2``) stalled at 6.20, 6.83 and 6.50 ns with 2, 3 and 2.5 ns supply ramps.
   rshunt = 1e11, reltol = 1e-4 and trapezoidal integration all stalled between 5.87 and 6.23 ns.

   The saved currents showed the cause. Up to the stall the array's VDDARRAY current rose from 80 to
   236 uA while nothing else moved: the 256 cells, started at 0 V under uic, were resolving together from
   their metastable point. The bench now includes the checkerboard's ``.ic`` lines (the file the regulator
   and startup benches use), so every cell starts on one side. That deck ran past 12 ns in 32 s. Every word
   is written before it is read, so the start state reaches no figure.

   The bench also retries a stall before 35 ns, the first access, with a 3 ns and then a 2.5 ns supply
   ramp, says so on stderr and in access.log, and fails on a later stall or any other error. The typical
   run before the checkerboard change stalled at 1.39 ns with the 2 ns ramp and went on with 3 ns.

Final figures
~~~~~~~~~~~~~

Whole access bench, ``signoff sim signoff/baril.toml access --corner NAME --at temp=T -j 1 --out
build/sim/columns/RUN``, on the final sense amplifier and control, with the other blocks as they stood when the runs started
(the retention core already held its newer regulator). Wall times are one core each, with two or three
runs at a time.

=====================  ======  ========  =======  ========  ===========  ===============
Run (RUN)              errors  t_access  bl_diff  i_active  wall         note
=====================  ======  ========  =======  ========  ===========  ===============
typical (acc_typ2)     0       1.281 ns  321 mV   168.9 uA  16 min 16 s  3 ns ramp retry
slow -40 (acc_slowc3)  0       2.096 ns  296 mV   145.4 uA  15 min 14 s  checkerboard
slow 125 (acc_slow1)   0       2.062 ns  265 mV   148.7 uA  14 min 42 s
sf (acc_sf3)           0       1.660 ns  248 mV   147.9 uA  15 min 39 s
fast 125 (acc_fast)    0       0.934 ns  325 mV   208.8 uA  12 min 41 s  checkerboard
fs 125 (acc_fs)        0       1.655 ns  330 mV   157.7 uA  12 min 39 s  checkerboard
=====================  ======  ========  =======  ========  ===========  ===============

Block currents at typical (acc_typ2), against the baseline slice: sense amplifiers 47.2 uA (63.0), write
drivers 23.2 (22.9), decoder 10.9 (10.4), control 58.8 (61.0), precharge 26.9 (32.8), array 1.2 (1.3),
retention core 0.8 (4.5), 168.9 uA in all (195.8). The limit of 180 uA is met. The design budget of
160 uA is not: control and the write drivers, 82 uA together, were barely touched. The core's drop
came with the regulator change made alongside, not from these blocks.

The typical and sf runs and slow at 125 C ran before the checkerboard start was added, the others after
it. typical at -40 C, which ``--corner typical`` also runs, was not run.

Sense offset after the resize: ``signoff sim signoff/baril.toml sense_offset --corner typical -j 2 --out
build/sim/columns/so30``, sigma 7.82 mV over 30 seeds (limit 12 mV, budget 8 mV), 2 min 01 s.

Offset at 300 seeds
   ``make offset300 JOBS=2`` (``signoff sim signoff/baril.toml sense_offset --corner typical --samples 300
   -j 2 --out build/sim/offset300``, 19 min 29 s) gave a sigma of 9.73 mV over 300 seeds, all of which
   returned a figure, against 7.82 mV over the first 30. The largest single offset was 31.8 mV, and
   dropping the two largest and two smallest leaves 9.22 mV, so no single seed explains the gap. The
   30-seed sample was low, which is within the roughly 13 % spread of a 30-sample sigma. The row's limit
   of 12 mV at 30 seeds is met, and the design budget of 8 mV is missed at 300 seeds. This stays open.
   The circuit files were frozen before this result came in, so no resize was tried. The amplifier as it
   was before the resize was not run at 300 seeds, so its own 300-seed sigma is not known.
   The table is tables/sense_offset_300.csv.

Integration runs
----------------

These runs were made on the final circuit of this commit, after the circuit files were frozen.

Trim codes at typical and fast
   ``make trim CORNER=typical JOBS=3`` and ``make trim CORNER=fast JOBS=3``, run side by side, took 26 min
   55 s and 26 min 39 s. Neither search found a failing code with either pattern, so both give 13, and both
   whole-macro checks at code 15 (1.08 V, 125 C, both patterns written, held and read back) read 0 errors and
   agree. The fast check drew 1.81 uA in retention at 1.08 V (array 0.48 uA), with VVSS 1.3 mV off its code.

Retention at fast
   ``signoff sim signoff/baril.toml retention --corner fast -j 1`` (909 s): 0 errors at code 13, and
   i_retention_ua = 2.03 against 3 uA (array 0.616, bitline path 0.045, follower and bias 0.644, ladder
   0.675, selector 0.020, footer 0.088 uA). VVSS sat at 518.8 mV, 1.2 mV from its code. VDD drew 3.2 uA
   beside it. The stretch goal of 1.5 uA is missed, because the array and the ladder alone come to 1.29 uA.
   The five seeds of retention_mismatch stopped at once, having no code.

Stability with the final deck
   ``signoff sim signoff/baril.toml stability --corner NAME -j 1``: typical 63.0 degrees at code 15 (590 s),
   sf 57.5 degrees at code 9 (610 s), both with every cell held and 0.59 to 0.62 pF on VVSS. At slow
   (672 s) one point lost the cells (smallest split ratio about 0) and one stayed below unity gain, so the
   deck printed -1000. The 12 us settling lead did not cure code 0 at -40 C, and phase_margin stays open.
   fast and fs were not run with the final deck. Each corner takes 10 to 11 minutes, over the 10-minute
   target, and the bench's limit is 15 minutes.

CI run of the second circuit
   ``.ci/run`` on a clean clone of commit 273d3a8, with ``HOME`` empty and ``CI=true``, exited 0 with SIGNOFF
   OPEN after 2,906 s (48 minutes) on the 8-core machine, against the 75-minute bound and the 30-minute aim.
   The spec check took 2,037 s and the planted fault (bitlines crossed into write driver 5, caught by
   function_typical) 858 s after it. Its figures: 0 errors at every corner, read access 2.10 ns at slow and
   -40 C, 248 mV of bitline differential at sf, 7.82 mV offset sigma, 169.8 uA of active current at typical,
   VVSS error 9.24 mV (vvss_accuracy) and 11.01 mV (vvss_error_corners, slow), start-up 4.29 us at slow,
   overshoot 39.4 mV at sf, ladder 0.4005 uA. Retention read back with 0 errors at typical (0.665 uA) and
   fast (2.03 uA, retention_current met). Phase margin was 63.0, 64.8, 57.5 and 62.2 degrees at typical,
   fast, sf and fs, and -1000 at slow, where the deck loses the cells. The retention runs at slow, sf, fs and
   the five seeds stopped at once for want of a code.


Third pass
==========

The notes below come from the third design pass: the trim codes of the five nominal dies, the retention sweep that sets
c_min, the stability deck at slow, the drawn retention core, the model and the sequencer's flow. The circuits
under spice/ were not changed in this pass, so every figure of the second pass still stands unless a note says
otherwise.

Trim digest moved with the project's folder
-------------------------------------------

Failure
   CI on a fresh clone stopped the retention bench at fast with "the code for fast seed nominal was found on
   another netlist or model set (15a9118410f8, now 00318812112d)", although no circuit had changed. A clone in
   /tmp reproduced it with a third digest.

Cause
   The digest took its files in order of their full paths. The run folder's model file and the project's
   sources sort differently when the project sits elsewhere, so the same bytes gave another digest in every
   folder.

Fix
   The digest now takes its files in order of file name and refuses two files of one name. It is made from the
   circuit sources under spice/, the sequencer's gate netlist, the kit's cell netlist and the run's model and
   option lines (the seed among them), not from the netlist that signoff writes. A cell simulated from its
   extracted layout adds capacitance only, so it keeps the code found on its schematic. Tests cover two
   project folders, two run folders, a changed source and a changed seed. Every die was searched again, since
   all recorded digests changed.

make trim on several dies at once
---------------------------------

Each run of tools/trim_run.py now works in its own folder (build/trim/CORNER or CORNER_samples_N), and
trim/codes.csv is written under a file lock, so the five corners and the five typical seeds ran side by side.

Whole-macro check stalled at slow
---------------------------------

Failure
   The first whole-macro check at slow (written program, ss, 1.08 V, 125 C, code 15) stopped with "Timestep
   too small" at 1.53 ns at node clk, so make trim recorded nothing for slow.

Cause
   The same start-up stall as in the access bench: from all nodes at 0 V the transient can stick at the
   clock buffer while the supplies rise, at a point that moves with the netlist and the corner.

Fix
   benches/retention.py now retries a written program with the access bench's other supply ramps after a
   stall, as benches/access.py does (see "Access bench stalled late at slow" below). Placed programs start
   with the supplies up and are run once. make trim at slow was then run again, and the check passed with
   the 2.5 ns ramp after the 2 ns and 3 ns ramps stalled at 1.5 and 2.0 ns.

Stability deck lost the cells at slow, code 0, full load (R12)
-------------------------------------------------------------

Failure
   ``signoff sim signoff/baril.toml stability --corner slow`` printed -1000. Every point held its cells
   except code 0 with the full load, where "a cell holds only 4.9e-14 V of its 1.04 V". A cut-down copy of
   the deck (code 0 only, 2.6 minutes) reproduced it.

Cause
   Newton did not converge from the loaded transient's guesses at that one point, and ngspice fell back to
   dynamic gmin stepping, which settles the cross-coupled cells on their metastable point. itl1 = 5000 did not
   help, and source stepping in place of gmin stepping failed outright.

Fix
   When the full-load point loses a cell, the deck finds it again from the unloaded point of the same code
   and raises the load in four steps, each operating point starting from the last. Raising the load in steps
   at every code instead lost the cells at codes 1 and 2 at slow, so the steps are only the fallback. The
   cut-down deck with codes 0 to 2 then kept every cell at every point (code 0, full load: 137.5 degrees,
   0.639 pF). The bench's minutes went from 15 to 20, because the slow deck took 15 minutes of wall time on
   the loaded machine, and the full deck needs about 12 minutes of CPU there (720 s in the run that met the row).

Retention current against code (R7)
-----------------------------------

benches/retention_sweep.py runs the search's retention path at the corner's own supply and temperature with
the retention bench's supply-pin probes, and ``make retention_sweep CORNER=NAME`` writes
tables/retention_code_NAME.csv (16 runs of about a minute). At fast and code 13 it gives 2.030 uA, against
2.03 uA from the whole-macro retention bench, with the same branches.

At fast the total falls from 3.16 uA at code 0 to 2.85 uA at code 1 and 2.03 uA at code 13. The array
branch goes from 1.41 to 0.62 uA and the bitline path from 0.44 to 0.045 uA, while the follower (0.60 to
0.64 uA) and the ladder (0.67 uA) stay flat. c_min, the lowest code from which every higher code meets 3 uA
at fast, is 1. trim_search.C_MIN holds it, a test holds it equal to the recorded table, and a die whose kept
code would fall below it is rejected (first failure at code 3 or lower). At typical the total is 0.65 to
0.67 uA at every code, almost all of it ladder (0.40 uA) and follower (0.24 to 0.26 uA).

Longer pull-up (R16)
--------------------

With the fast-corner branches in view, the pull-up stays at the minimum length. At code 13 the array is
0.62 of the 2.03 uA at fast, and the follower and ladder together are 1.32 uA. The review's one-cell figures
(2.41 nA at code 13 with the minimum pull-up, 1.41 nA with 0.26 um) would take the array branch to about
0.36 uA and the total to about 1.8 uA, still over the 1.5 uA stretch row, while costing write margin at slow
and cell area. The stretch row needs a follower and ladder that draw less at fast, not a longer pull-up.

Follower under mismatch (R21)
-----------------------------

Failure
   ``make trim CORNER=typical SAMPLES=5`` recorded nothing. The search at typical, 1.08 V and 125 C stopped
   with a bench error at most codes of four seeds, because VVSS left its 15 mV band. Largest distance of VVSS
   from 40 mV times the code, in mV (32 runs a seed, schematic):

   ====  =====================  ===================  ==================
   Seed  Code 0                 Codes 5 to 10        Code 13
   ====  =====================  ===================  ==================
   1     0.3                    16.6 to 38.8         14.4
   2     855                    62.6 to 360          140
   3     0.6                    6.5 to 21.6          4.0
   4     1080                   103 to 879           219
   5     115                    35.3 to 72.7         32.8
   ====  =====================  ===================  ==================

   The model bench, which runs the retention core at 1.2 V and 25 C, saw the same: with seed 1 VVSS passed
   its code 13 level and kept rising past 0.7 V.

Cause
   The class-AB control, its replicas and the folded summing mirror are minimum-size devices in weak
   inversion, whose threshold mismatch is tens of mV, so their currents differ two times or more between
   seeds. The summing mirror's mismatch reaches the input about 3.5 times over, and where the replica branch
   is starved the loop stops working, as in R11 at the fast corner.

Attempts
   Thirteen sizings were run on a scratch copy of the tree, recorded below with their figures. Stacked
   minimum-length segments keep the bias voltages where longer devices lose them, and the best of them (a9)
   held all five seeds within the band at codes 0, 5, 13 and 15, but lost the cells at slow and -40 C, where
   its long summing mirror no longer tracks the short devices. a12 keeps every nominal regulator point but
   misses seed 2 at code 0 (21.3 mV) and settles in 5.16 us at slow against the 5 us limit.

Decision
   The follower in the tree is unchanged in this pass, since every variant tried breaks a nominal row, and
   retention_mismatch and the seeds' trim codes stay open on signoff/pending with the best figure. A fix
   needs the summing mirror and the class-AB replicas redesigned together, with the entry boost in view.


Follower offset under mismatch
------------------------------

These notes cover the sizing of the class-AB follower (``baril_vreg``) for the kit's mismatch. Every
attempt was made on a scratch copy of the tree in /tmp/follower/copy, where only spice/baril_vreg.spice was
changed. Each variant is kept in /tmp/follower/variants (``aN.spice``). The file left in the copy,
/tmp/follower/copy/spice/baril_vreg.spice, is a12 with its comments (variants/final_a12.spice), and the
commented a9 is variants/final_a9.spice. Neither meets every check, see Status. All figures are from the
schematic.

Screen
~~~~~~

Every attempt ran the trim search bench on the retention path at typical, 1.08 V and 125 C, checkerboard,
mismatch samples 1 to 5::

  signoff sim signoff/baril.toml trim_search --corner typical --samples 5 --at trim_code=0,13 \
    --at pattern=0 --at vdd=1.08 --at temp=125 -j 3 --out /tmp/follower/aN

The figure is the largest distance of VVSS from 40 mV times the code between 5.05 us and the wake, in mV
(15 mV band). "BE" marks a run that stopped with the bench's BenchError, whose stray is the figure given.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - change from the file in the tree
     - code 0, samples 1 to 5
     - code 13, samples 1 to 5
     - wall time
   * - attempt 1 (before these notes, not re-run)
     - 15 small devices scaled by 3 in W and L
     - 1.9, 38.9, 5.9, 86.4, 32.8
     - 8.7, 13.1, 6.3, 22.1, 3.1
     - not recorded here
   * - a2
     - the same 15 devices scaled by 9 in W and L
     - 16.8, 21.3, 15.8, 27.3, 21.7 (all BE)
     - 11.2, 1.1, 12.2, 0.3, 15.8 BE
     - 2 min 4 s
   * - a3
     - the same 15 devices as series stacks of four 0.13 um segments, each four times as wide
     - 2.8, 16.3 BE, 7.8, 48.3 BE, 6.5
     - 0.4, 11.6, 5.0, 14.2, 0.3
     - 2 min 26 s
   * - a4
     - a3 with XNC1 and XNC2 single 0.3/12 um devices
     - 12.8, 3.1, 8.5, 4.4, 4.7
     - 7.0, 7.8, 86.4 BE, 41.6 BE, 10.8
     - 2 min 21 s
   * - a5
     - a4 with XNC1 and XNC2 at 0.25/30 um
     - 6.6, 0.9, 1.0, 0.9, 1.1
     - 46.9, 65.7, 70.5, 85.7, 69.0 (all BE)
     - 2 min 15 s
   * - a7
     - a4 with XNC1 and XNC2 at 0.15/18 um
     - 8.7, 0.9, 0.8, 0.6, 0.8
     - 11.1, 11.3, 11.5, 34.5 BE, 14.6
     - 2 min 9 s
   * - a8
     - a4 with XNC1 and XNC2 at 0.2/24 um (run with -j 2)
     - 7.0, 0.9, 0.8, 0.7, 0.9
     - 20.7, 18.6, 18.3, 53.3, 24.0 (all BE)
     - 2 min 44 s
   * - a9
     - a4 with XFN1 a stack of eight 0.3/0.13 um segments (a quarter of XAN)
     - 13.2, 3.0, 8.9, 4.5, 4.2
     - 4.3, 5.2, 7.7, 2.0, 2.9
     - 2 min 18 s

Variant a6 (XNC1 and XNC2 at 0.3/36 um) was written but never run. a9 then ran at codes 5 and 15 with the
same command and ``--at trim_code=5,15 --out /tmp/follower/a9b`` (2 min 7 s):

.. list-table::
   :header-rows: 1

   * - code
     - samples 1 to 5
   * - 5
     - 6.4, 6.0, 2.5, 2.5, 5.3
   * - 15
     - 4.1, 4.2, 8.5, 1.6, 4.0

So a9 holds VVSS within the band at codes 0, 5, 13 and 15 at all five samples. The tightest point is
sample 1 at code 0 (13.2 mV), where VVSS is still drifting down from 21.7 mV at 2 us to 11.7 mV at 7 us, so
the margin there depends on the start-up tail, not only on the offset.

Longer channels collapse the bias (a2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. Scaling W and L by 9 made code 0 miss at every sample, sample 1 included, so the change itself
moved VVSS by about 20 mV.

Cause. In this kit the NMOS threshold falls steeply with L when hot. A diode at 12.5 nA, typical, 125 C sits
at 0.21 V at 0.15/0.13 um, 0.12 V at 0.3/0.26 um, 0.08 V at 0.45/0.39 um and 0.04 V at 1.35/1.17 um
(scratch deck /tmp/follower/vth/vth.sp). A probe of the retention deck with the follower's nodes saved
(/tmp/follower/probe, sample 1, code 0) read VSW 52 mV instead of 235 mV, VFN 65 mV instead of 473 mV and
B1 67 mV instead of 317 mV. With VSW that low, XPS took tail current from the PMOS pair at code 0, and the
summing cascodes had no drain voltage left. Attempt 1 was already partly in this state.

Fix. Keep the 0.13 um length and grow the area by stacking segments in series (a3). A stack of k
segments, each k times as wide, has the W/L and, in weak inversion, the I-V of the single device with its
short-channel threshold, and k squared times its area. With four segments the bias voltages came back to
those of the file in the tree (VSW 280 mV, VFN 517 mV, B1 308 mV at code 0, sample 1).

The summing mirror sets the offset (a3, a4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. a3 still missed at code 0 in samples 2 (16.3 mV) and 4 (48.3 mV). Sample 4 read GN at 296 mV
against 481 mV for sample 1, so the loop was balanced at 48 mV of input offset, not out of drive.

Cause. At code 0 the summing mirror XNC1/XNC2 carries the 40 nA of XPC1 plus the PMOS pair current
(about 55 nA), while each input device carries about 15 nA. In weak inversion a threshold difference
between XNC1 and XNC2 comes through to the input multiplied by about 55/15. With four segments the mirror's
threshold sigma is still about 5 mV, which gives an input offset sigma near 25 mV.

Fix. Run XNC1 and XNC2 above weak inversion, long and narrow (0.3/12 um, a4). A diode of that size moves
8.9 mV for a 10 % current step at 55 nA, against 4.3 mV for 0.3/0.13 um, so the same threshold difference
gives half the current error, and the area is 3.6 um2. Code 0 then passed at every sample (12.8 mV worst).

XFN1 took the a1 branch again (a4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. With the long mirror, code 13 missed in samples 3 (86.4 mV) and 4 (41.6 mV). In sample 3 VVSS sat
at 604 mV with A1 at 463 mV, so XN2 had 10 mV across it.

Cause. The long XNC1 needs less gate voltage than the short one, so B1 sat at 208 mV against 263 mV in a3.
XFN1 (gate VFN, source B1) then took the whole a1 branch, XFP1 went off and A1 fell onto the NMOS tail. This
is the failure described above XFP1 in the netlist, now caused by a lower B1.

Fix. XFN1 is a stack of eight 0.3/0.13 um segments, a quarter of XAN (a9). XFN1 only sets the level of A1,
so its own mismatch does not reach VVSS. a9 passed at codes 0, 5, 13 and 15.

Bigger mirrors are too slow (a5, a7, a8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. XNC1 and XNC2 at 0.25/30, 0.2/24 or 0.15/18 um held code 0 within 1 mV at samples 2 to 5, but at
code 13 VVSS reached its level only after about 4 us and then rang with a period of about 1.5 us, so most
samples were still outside the band at 5.05 us.

Cause. The entry boost triples the a1 branch current. A device that far into strong inversion needs a
much larger gate voltage for it, and B1 went to 1.06 V during the boost and came back only after it
(0.15/18 um, sample 1: B1 1062 mV at 0.5 us, 385 mV at 3 us). The larger gate area also puts a slow pole
on B1.

Fix. None in this set. The 0.3/12 um mirror of a9 is the compromise that passes.

Nominal rows (a9)
~~~~~~~~~~~~~~~~~

The commented file (variants/final.spice, the same netlist as a9) ran the regulator bench with ``-j 1``, for
example ``signoff sim signoff/baril.toml regulator --corner fast --at vdd=1.08 --at temp=125 -j 1 --out
/tmp/follower/reg_fast``, and the start-up bench with ``signoff sim signoff/baril.toml startup --corner slow
-j 1 --out /tmp/follower/start_slow``.

.. list-table::
   :header-rows: 1

   * - run
     - vvss_error_mv
     - core_ua
     - wall time
   * - regulator, fast, 1.08 V, 125 C
     - 11.44 (met)
     - 0.578
     - 1 min 4 s
   * - regulator, typical, 1.08 V, 125 C
     - 10.97 (met)
     - 0.397
     - 1 min 12 s
   * - regulator, slow, 1.08 V, -40 C
     - none printed, cells lost data (missed)
     - 0.139 from core_i
     - 1 min 13 s
   * - start-up, slow
     - no figure printed (missed): code 0 settled in 0.15 us, but VVSS ended 26 mV from its level at
       code 13 and 110 mV at code 15 (overshoot 110 mV), so t_last found nothing
     -
     - 54 s
   * - regulator, slow, -40 C, file in the tree (/tmp/follower/reg_slow_orig)
     - 11.01 (met)
     - 0.143
     - 1 min 8 s

The ladder_current row read out of range in every one of these runs, the file in the tree included (0.277 uA
at slow and -40 C for both), because the runs are not at that row's conditions. It says nothing about the
follower.

B1 does not track across temperature (a9 at slow, -40 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failure. At slow and -40 C the a9 follower held VVSS at 546, 629 and 931 mV at codes 13, 14 and 15 with no
load (1.19 V loaded), and the cells lost their data.

Cause. A probe of the regulator deck (/tmp/follower/rprobe, scratch) read B1 at 310 to 350 mV against 472 to
496 mV for the file in the tree, and A1 at 320 to 362 mV against 612 mV. The long XNC1 has a low threshold
when cold as when hot, while the short devices it must track (XDN1A, XON1) have a high one, so B1 falls
150 mV below where XFN1 and XFP1 expect it. XFN1 then takes the a1 branch even at a quarter of XAN, and XN2
has no drain voltage at the high codes. The quarter-size XFN1 only hid this at 125 C.

Fix. The mirror must be made of the same short-channel devices as the replicas, so that B1 tracks GN at
every corner. That rules out the long XNC1 and XNC2 of a4 to a9.

Short-channel mirror stacks (a10, a11)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

a10 is a3 with XNC1 and XNC2 as stacks of twelve 3.6/0.13 um segments, and a11 the same with eight
2.4/0.13 um segments (XFN1 back to four 0.6/0.13 um segments). Each ran the screen with ``-j 2`` and the
slow regulator row with ``-j 1`` at the same time, in their own copies (/tmp/follower/copy_a10, copy_a11).

.. list-table::
   :header-rows: 1

   * - run
     - code 0, samples 1 to 5
     - code 13, samples 1 to 5
     - regulator, slow, -40 C
     - wall time (screen)
   * - a10
     - 19.7 BE, 5.9, 1.3, 2.4, 1.1
     - 7.6, 8.1, 0.9, 1.7, 4.7
     - 20.49 (missed)
     - 2 min 41 s
   * - a11
     - 3.0, 21.8 BE, 1.1, 1.1, 0.4
     - 0.4, 13.6, 0.6, 3.4, 12.3
     - 19.25 (missed)
     - 2 min 52 s

Both keep the loop working at slow and -40 C, but VVSS sits 8 to 13 mV high with no load at codes 2 to 11
and 19 to 20 mV low at code 1, against 2 to 5 mV and -5.5 mV for the file in the tree. The loaded samples are
within 1 mV, so this looks like incomplete settling after each code step at the cold corner rather than
offset. It is the same in a10 and a11, so it comes from the four-segment stacks, not from the mirror.
Sample 1 at code 0 in a10 decays from 25.6 mV at 2 us to 18.9 mV at 7 us, a slow tail also seen in a4 and
a9 and not explained yet.

Single output devices (a12, a13)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

a12 is a11 with XOP, XON1 and XON2 back to the single devices of the file in the tree (the replicas stay
stacked, so the 4 to 1 ratio holds in W/L). a13 is a12 with the twelve-segment mirror of a10. Same commands
as a10 and a11, in /tmp/follower/copy_a12 and copy_a13.

.. list-table::
   :header-rows: 1

   * - run
     - code 0, samples 1 to 5
     - code 13, samples 1 to 5
     - regulator, slow, -40 C
     - wall time (screen)
   * - a12
     - 2.7, 21.3 BE, 0.9, 0.8, 0.3
     - 0.4, 12.9, 0.8, 3.7, 12.1
     - 10.57 (met)
     - 2 min 42 s
   * - a13
     - 20.1 BE, 5.4, 1.1, 2.2, 0.8
     - 7.7, 6.7, 0.4, 1.1, 5.1
     - 10.46 (met)
     - 3 min 0 s

With single output devices the cold corner is back to the figures of the file in the tree (2 to 7 mV with
no load at codes 1 to 11), which confirms that the output stacks caused the slow settling of a10 and a11.
Each of a12 and a13 still misses one sample at code 0. In a12 it is sample 2 (21.3 mV, flat over the hold,
so an offset), and in a13 it is sample 1 (20.1 mV, decaying from 25.5 mV at 2 us, the slow tail of a10).
The mirror size trades one for the other.

Nominal rows (a12)
~~~~~~~~~~~~~~~~~~

Run in /tmp/follower/copy_a12 with the same commands as for a9 (output folders reg_fast_a12,
reg_typical_a12, reg_slow_a12 and start_slow_a12).

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - core_ua
     - wall time
   * - regulator, fast, 1.08 V, 125 C
     - vvss_error_mv 9.46 (met)
     - 0.616
     - 58 s
   * - regulator, typical, 1.08 V, 125 C
     - vvss_error_mv 8.29 (met)
     - 0.425
     - 1 min 2 s
   * - regulator, slow, 1.08 V, -40 C
     - vvss_error_mv 10.57 (met)
     - 0.145
     - about 1 min (run beside the screen)
   * - start-up, slow
     - settle_us 5.16 (missed, code 13), overshoot_mv 16.2 (met)
     -
     - 5 min 23 s

At code 13 the slow start-up settled in 5.16 us, 0.16 us over the bound (code 0 0.27 us, code 15 4.96 us).
The file in the tree, run the same way in /tmp/follower/copy_orig (start_slow_orig), settled in 1.17, 4.29
and 3.98 us at codes 0, 13 and 15 (overshoot 17.0 mV), so a12 is about 0.9 us slower at codes 13 and 15.

Status
~~~~~~

Open. No sizing in this set keeps VVSS within 15 mV at all five samples and also meets the nominal rows.
a12 is the closest: it meets the three regulator rows and the overshoot row, but misses the screen at one
point (sample 2, code 0, 21.3 mV) and the slow start-up by 0.16 us (5.16 us at code 13). Codes 5 and 15 were
not screened for a12.
a9 passes the screen at codes 0, 5, 13 and 15 and the regulator rows at fast and typical, 125 C, but fails
at slow and -40 C and in the slow start-up. a10 and a11 keep the slow corner working but miss it by 4 to
5 mV and each miss one sample at code 0. a12 and a13 showed that the output stacks were what slowed the cold corner. The next steps
are the code-0 offset of a12 at sample 2 and the slow tail at sample 1 with the larger mirror. Stability was not
run for any variant. The start-up bench ran only for a9.

A second scratch attempt
~~~~~~~~~~~~~~~~~~~~~~~~

Attempt (scratch copy /tmp/vfix, out2): attempt 1's scaling plus the summing mirror XNC1 and XNC2 at 4 um by
1.7 um. trim_search at typical, 1.08 V, 125 C, seeds 1 to 5: code 0 errors 54.3, 59.5, 46.8, 71.3 and 62.6 mV,
code 13 seeds 3 to 5 ran away (260.8, 559.2, 316.8 mV), seeds 1 and 2 gave no figure. Worse at every seed. The
longer mirror needs more drain voltage than the cascode XNK1 and XNK2 leave it, so it leaves saturation.


Retention model
---------------

All figures below come from schematic simulation. Run times are wall times for one command on one core,
while the trim searches held the other cores.

Model
~~~~~

model/leakage.py treats the retention leakage of one cell as lognormal. Its mu and sigma are the mean and
sample deviation of ln(I) over 256 single cells, simulated at the die's code and at the same corner and
mismatch seed as the array. The array's leakage is the Gaussian sum of 256 such cells, with a mean of
256 m and a sigma of 16 s, where m and s are the lognormal mean and deviation. The model's retention current
adds the block terms to that mean.

model/hold_failure.py reads tools/hold_margin.csv, takes the mean and sigma of one cell's hold margin over
the five mismatch seeds at each code at 125 C (the search's temperature), and gives the chance that any of
the 256 cells has a margin at or below zero. It works in log10, because the margins are 40 sigma and more
(code 13: 212.6 mV mean, 3.4 mV sigma, log10 of the array failure probability -869). The table is for the
typical corner only, so the other corners reuse it.

model/read_error.py gives the chance of a wrong read when the sense-amplifier offset (9.73 mV sigma over
300 seeds, tables/sense_offset_300.csv) and the bitline noise outweigh the smallest differential that the
bitline_differential row allows (90 mV). The bitline noise is an estimate from .noise and is printed as
such.

Model bench
~~~~~~~~~~~

benches/model.py is the command bench ``model``. It lists the bitcell, precharge, write driver, sense
amplifier, ladder, follower and footer as cells and makes three runs at the row's corner and seed:

* leakage: 256 single cells, each on its own supply, beside baril_array, all at VVSS = 40 mV x code from a
  source, bitlines at VDDARRAY, word lines at VSS. Cells and array share one run, so every instance draws
  its own mismatch and the fit never sees the array's own draws. A cell's leakage is its supply current
  averaged over a quiet window (1 to 2 us), which includes gate current and the access devices' bitline
  leakage. abstol 1e-16, vntol 1e-9 and gmin 1e-16 are set as R9 asks.
* noise: one column with cell 0 selected and the precharge on, .noise of BL - BLB from 1 kHz to 100 GHz.
* blocks: the retention core (opened one level so that each supply pin is probed) and 16 columns idle in
  retention, entered in the sequencer's order through kit buffers, with VVSS loaded by the model's array
  leakage as a bench current. Its currents over 7.21 to 9.21 us give the bitline path (precharge pins,
  which carry the write-driver and sense-amplifier leakage, since the cells' own bitline leakage is already
  in the cell figure), follower and bias, ladder feed, selector and footer driver. The run fails when VVSS
  is more than 15 mV from its code.

The code is the corner's nominal row of trim/codes.csv, read through trim_search.code_for. The bench fails
when the row is missing or rejected, and when its digest differs from the one that benches/retention.py
would compute for the corner's nominal die. A mismatch sample's header differs from the nominal one only
in the '_mismatch' library suffix and the seed, so the bench rebuilds the nominal model lines from it and
digests them with retention.retention_sources. The rebuilt models file was compared with the one from a
nominal run (``signoff sim signoff/baril.toml model --corner typical --samples 0``) and is the same.

Block terms on nominal devices
   The first blocks runs used the sample's own mismatch header. At typical, seed 1, VVSS passed its code
   and kept rising (0.59 V at 2 us, 0.79 V at 10 us with REG_EN high from the start, 0.74 V at 9.2 us with
   the entry in the sequencer's order) with about 1 nA of load, and the same happened with the transistor
   array in place of the bench current (0.74 V at 9.2 us). Nominal devices held 521.3 mV in the same deck.
   Five seeds of the blocks deck at typical, code 13, read at 9.2 us, gave 0.74 V and rising (seed 1),
   515.2 mV (2), 412 mV and still rising (3), 536.5 mV (4) and 375 mV and still rising (5). At fast,
   seed 1, VVSS reached 1.335 V. The follower's supply current then says nothing about its quiescent
   draw, so the block terms are now taken on the corner's nominal devices, as the retention_current row
   is judged. The leakage run keeps the sample's mismatch. The follower's behaviour under mismatch is
   outside this bench and is listed below as an open find.

Tolerances (R9)
   The leakage run at slow, seed 1, code 13 (cell mean 103.1 fA, array 26.4 pA) and at sf, seed 1, code 13
   (425.8 fA, 106.9 pA) read the same currents to four digits with ngspice's default tolerances and with
   the bench's own. The quiet window is flat: at slow the array current averaged over 0.5 to 0.75 us is
   26.26 pA and over each later quarter microsecond 26.40 pA. These runs used code 13 before those corners
   had codes, and only compare tolerances.

Runs
~~~~

Each run below is ``signoff sim signoff/baril.toml model --corner CORNER -j 1 --out build/sim/model/RUN``
at code 13, the recorded code of every corner that has one. The wall time is for the whole command, both
samples, on one core. Each sample took 7 to 8.5 s for the leakage run, under 1 s for the noise run and
10 to 14 s for the blocks run. The ladder and footer came from their extracted layouts in the typical
and fast runs and in the second sf and fs runs, which changed no leakage figure.

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - Sample
     - Model, nA
     - Array, nA
     - leak_error_pct
     - Retention, uA
     - Wall time
   * - typical (typ)
     - 1
     - 0.879
     - 0.861
     - 2.131
     - 0.664
     - 47 s
   * -
     - 2
     - 0.864
     - 0.865
     - 0.073
     - 0.664
     -
   * - fast (fast)
     - 1
     - 677.3
     - 643.5
     - 5.249
     - 2.087
     - 46 s
   * -
     - 2
     - 653.1
     - 659.6
     - 0.994
     - 2.063
     -
   * - sf (sf2)
     - 1
     - 0.1089
     - 0.1069
     - 1.859
     - 0.527
     - 40 s
   * -
     - 2
     - 0.1069
     - 0.1077
     - 0.757
     - 0.527
     -
   * - fs (fs2)
     - 1
     - 48.47
     - 48.30
     - 0.348
     - 1.015
     - 39 s
   * -
     - 2
     - 48.80
     - 47.75
     - 2.216
     - 1.015
     -
   * - slow (slow)
     - 1 and 2
     - none
     - none
     - no value, the bench fails: trim/codes.csv has no slow row
     -
     - 2 s

The model_leakage row is met at typical, fast, sf and fs, worst 5.249 % at fast, sample 1. It is not
measured at slow, which has no code yet. The fast corner's model retention current (2.06 to 2.09 uA,
array 0.65 to 0.68, bitline path 0.042, follower and bias 0.642, ladder 0.675, selector 0.020, footer
driver 0.030 uA) agrees with the whole-macro figure of 2.03 uA. The bitline noise estimate from .noise
is 1.15 to 1.61 mV rms over the corners, and with the 9.73 mV offset at 90 mV it gives a read error
probability near 1e-19.5 a bit (estimate from .noise). The noise run's operating point needed dynamic
gmin stepping at typical, and the latches in the write driver and sense amplifier of that column were not
checked after it.

Development runs used the headers that signoff wrote and a fixed code of 13, before the new codes existed:

* typical, seed 1 (python driver in /tmp around benches/model.py): leak_error_pct 2.131, 19 s.
* fast, seed 1, mismatch header for the blocks too: leak_error_pct 5.249, and the blocks run stopped with
  VVSS at 1335 mV (see Block terms on nominal devices), 21 s.
* fast, nominal devices: model and array 616.5 nA, retention 2.028 uA, 18 s.
* slow and sf, seed 1, leakage run only, default and tight tolerances (see Tolerances), 6.5 to 8.4 s each.

Planted fault
~~~~~~~~~~~~~

tests/faults/swapped_cell_rails.patch swaps the VVSS and VSS pins of the single cells in the model bench's
leakage deck, so their pull-downs sit on VSS with their bodies on VVSS. A fault in spice/ would change the
netlist digest and stop the bench before it measures anything, which is no catch, so the fault sits in the
bench's own netlist of the single cells. The patch was applied to a copy of the project in
/tmp/model/faultcopy, and ``signoff sim signoff/baril.toml model --corner typical -j 1 --out
build/sim/model/fault_typ`` there gave leak_error_pct 10,720 and 10,900 % (model 93.6 and 94.7 nA against
0.861 and 0.865 nA), row model_leakage missed, 46 s. An earlier copy with the first version of the bench
gave 3,205 and 3,642 % at fs (42 s). signoff's own fault run reruns the row at its five corners and two
samples, about 20 s a sample, and was not run here.

Follower under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

At typical, seed 1, code 13 and 9 us, node a1 of baril_vreg sat at 0.384 V against 0.851 V on nominal
devices, while gn, gp, vfn and vfp moved by 5 to 23 mV. This is the failure of R21 (see "Follower under
mismatch" above), seen here at 1.2 V and 25 C. The blocks run therefore takes the follower's current on
nominal devices.


Sequencer bench, flow and crossings
-----------------------------------

Every figure here is from the schematic or from the stock flow on the synthesised sequencer. Wall times are
of one core unless stated.

Sequencer testbench
~~~~~~~~~~~~~~~~~~~

Review
   The Icarus bench (tb/baril_sequencer_tb.sv, run by tb/run_sequencer_tb.py) runs around a cycle model of
   the macro that samples CEN, WEN, A and D at the rising edge, and checks the back-to-back write 3, read 5,
   read 3 sequence, the entry and wake edges, the clock stopped in retention and the read-back after wake.
   The reset test checks the outputs during and after an asynchronous reset. It passed as it stood
   (``signoff sim signoff/baril.toml sequencer --out build/sim/logic/sequencer``: failures = 0,
   reset_unknowns = 0, 1.4 s).

Failure: an unknown output outside reset passed
   Unknown outputs were counted only at three instants around the first reset. A copy of the RTL that
   drives retained to x when the wake ends (scratch copy in /tmp/logic/mut, not kept) still gave
   failures = 0 and reset_unknowns = 0. An unknown FOOT_EN or REG_EN was never looked at outside reset.

Fix
   A monitor now fails the bench on any unknown or floating output at every output change and every clock
   edge once reset has been released, also while the clock is stopped. The same mutated copy then gave
   failures = 30, and a copy that floats FOOT_EN in the wake gave failures = 40.

Other changes to the bench
   * The macro model fails an access taken while FOOT_EN is low or REG_EN high, and loses every word when
     FOOT_EN and REG_EN are low together.
   * rst_n is now driven to x and then to 0 after 1 ns, so the falling edge no longer depends on the order
     in which Icarus starts its processes at time 0.
   * A second reset test asserts rst_n in retention. FOOT_EN must be high, REG_EN, retained and ready low at
     once, ready must rise at the first edge after release, and word 7 must read back.

   After the changes: ``signoff sim signoff/baril.toml sequencer --out build/sim/logic/sequencer``,
   failures = 0, reset_unknowns = 0, about 1 s.

Planted logic fault
~~~~~~~~~~~~~~~~~~~

tests/faults/early_footer.patch lowers FOOT_EN in the ENTRY state, on the edge that raises REG_EN, so the
footer opens before the follower's bias has started. It is listed as a [[fault]] with fails =
"spec:sequencer_bench". In a copy of the project (/tmp/logic/copy, rsync of the tree without build/ and
.git):

* unpatched, ``signoff sim signoff/baril.toml sequencer --out build/sim/logic/unpatched``: failures = 0,
  reset_unknowns = 0, both rows met, 1.2 s;
* with ``patch -p1 < tests/faults/early_footer.patch``, ``signoff sim signoff/baril.toml sequencer --out
  build/sim/logic/patched``: failures = 2 ("foot_en fell at edge +1" and "retained did not rise with
  foot_en low"), row sequencer_bench missed, sequencer_reset met, 1.0 s.

The RTL in the project was not changed. ``signoff run`` (which plants the fault itself) was not run.

Stock flow
~~~~~~~~~~

flow/config.mk, flow/constraint.sdc, flow/corner_report.tcl and flow/run_flow.py take rtl/baril_sequencer.sv
through OpenROAD-flow-scripts ($FLOW_HOME) on ihp-sg13g2 with sg13g2_stdcell, read with the flow's slang
front end. The flow runs in $SIGNOFF_DIR/orfs (build/flow outside signoff), emptied first, so a stale report
is never read. Nothing of $FLOW_HOME is copied and no platform copy is needed.

Settings
   * 100 MHz clock, 0.1 ns uncertainty, 2 ns input and output delays (processor flops in, macro sampling
     out), sg13g2_buf_2 driving the inputs, 20 fF on the outputs.
   * 5 % derate in the SDC (``set_timing_derate -early 0.95``, ``-late 1.05``). The flow's write_sdc keeps
     it in every stage's SDC. On the final design, dropping it moved the slow setup slack from 5.51 to
     5.53 ns and the fast hold slack from 0.10 to 0.11 ns, so it is applied.
   * CORNERS = slow fast with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty,
     HOLD_SLACK_MARGIN 0.1 ns, CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 (Liberty's fanout limit of 8),
     fill cells only, a 140 um die with a 100 um core for the power ring, TMPDIR=/tmp for Yosys's abc and
     NUM_CORES 1 (FLOW_CORES overrides it).
   * POST_FINAL_REPORT_TCL (flow/corner_report.tcl) writes 6_corners.rpt after the final extraction: the
     worst path of each path group at each corner, for setup and for hold.
   * The platform's track and FastRoute adjustments were not applied. Routing took 17 s and left no
     violation. No KLayout DRC is run, so the GDS pin datatype (16 against 20) does not arise here.

Figures
   run_flow.py prints the worst setup and hold slack over both corners from 6_corners.rpt, and
   route_violations as the final detailed-routing count (the last DRT-0199 line of 5_2_route.log, which
   must agree with the markers listed in 5_route_drc.rpt) plus the nets that break the antenna rule after
   routing (the last ANT-0002 line). A failed make, a missing report or section, a path of the wrong corner
   or type, an unparsed slack or DRC line, or a slack whose sign disagrees with MET or VIOLATED stops the
   bench with no figure. tests/test_flow.py holds it to the reports of the real run (tests/cases/flow/),
   with the worst first and last in a section, at either corner and in either section order, and to a
   one-iteration route of the same block that leaves two shorts (after 48 in the first iteration).

Runs
   1. ``signoff sim signoff/baril.toml flow --out build/sim/logic/flow``, report at two decimals:
      setup_slack_ns = 5.51, hold_slack_ns = 0.1, route_violations = 0, all three rows met, 1 min 17 s.

   Failure: a miss smaller than the printed digits
      At two decimals a slack of -0.001 ns prints as -0.00 VIOLATED, which the parser would have read as a
      met 0 against the rows' limit of 0.

   Fix
      The corner report now prints four decimals, and a VIOLATED slack that reads as zero is returned as
      minus half its last printed digit (-0.00005 ns), so the row still fails. The figures are printed with
      five decimals.

   2. The same command after the fix: setup_slack_ns = 5.5106 (slow, req to cen_n), hold_slack_ns = 0.0953
      (fast, ready flop to a state flop), route_violations = 0, all three rows met, 1 min 20 s. The test
      cases were taken from this run. The hold repair stops at about its 0.1 ns margin.

   The setup and hold figures include the recovery and removal checks of rst_n (asynchronous group):
   7.1808 ns and 2.0897 ns at slow, 7.6341 and 1.9577 ns at fast.

   Scratch runs, not kept: the first run by hand in build/flow_try (70 s, same figures); a one-iteration
   detailed route of the same 5_1_grt.odb (``detailed_route -droute_end_iter 1`` and ``check_antennas`` in
   openroad, 21 s), which gave the two-short test case; and the derate check above.

Crossings
~~~~~~~~~

Each block's shortest bench was run at the crossings of supply against the process and temperature corner,
``signoff sim signoff/baril.toml BENCH --corner C --at vdd=V --at temp=T -j 1 --out
build/sim/logic/cross_BENCH_C_V``, one run at a time. temp is each corner's own temperature and is given
only so that vvss_accuracy, whose temperature sweep would otherwise run at the forced corner, stays at the
one point. All figures are from the schematic.

==========================  ============================================  ====================  =====
Run                         Figures                                       Rows                  Wall
==========================  ============================================  ====================  =====
startup, ff 1.08 V 125 C    settle_us 0.633, overshoot_mv 37.56,          startup,              49 s
                            bias_start_ns 4.17                            startup_overshoot met
regulator, ff 1.08 V 125 C  vvss_error_mv 10.37, ladder_ua 0.675,         vvss rows met,        58 s
                            core_ua 0.618                                 ladder_current missed
sense_offset, ff 1.08 V     sigma 9.26 mV over 30 seeds (-12.8 to         met                   238 s
125 C                       20.1 mV)
startup, ss 1.32 V -40 C    settle_us 3.481, overshoot_mv 25.87,          startup,              97 s
                            bias_start_ns 3.46                            startup_overshoot met
regulator, ss 1.32 V -40 C  vvss_error_mv 8.81, ladder_ua 0.277,          vvss rows met,        62 s
                            core_ua 0.178                                 ladder_current missed
sense_offset, ss 1.32 V     sigma 7.34 mV over 30 seeds (-12.3 to         met                   257 s
-40 C                       18.2 mV)
==========================  ============================================  ====================  =====

No row failed at a crossing. ladder_current is specified at typical only, and ``--corner`` replaces each
row's corners, so it was judged at fast and slow too, where the rhigh ladder draws 0.675 and 0.277 uA
(0.67 uA at fast is the known figure for rhigh at bcs and 125 C). That is not a find. Against each corner's
own point, the startup overshoot at ss rises from 17.0 mV (1.08 V) to 25.9 mV at 1.32 V, and settling falls
from 4.29 to 3.48 us. At ff the overshoot is 37.6 mV at 1.08 V against 37.8 mV at 1.32 V, 2.4 mV under its
40 mV limit.

Resistor and capacitor corners
   signoff cannot set the resistor, capacitor or HBT corner in a run: ``--at`` sets vdd, temp or a deck
   parameter, and the kit's RES, CAP and HBT sections come only from a [[corner]] entry's res, cap and hbt
   keys. The corners are in the locked limits, where fast has res, cap and hbt at bcs and slow at wcs.
   An added [[corner]] in signoff/baril.toml would join every row, so none was added. The runs above
   therefore keep R and C with their MOS corner. R and C set opposite to the MOS corner were not run.

Resistor and capacitor corners opposite to the MOS corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff cannot set R and C apart from the MOS corner, so this is an own check outside signoff.
tools/rc_crossing.py runs ``signoff sim signoff/baril.toml BENCH --corner C -j 1 --at vdd=V --at temp=T
--out build/rc_crossing/<bench>_<corner>_<V>_<T>/signoff`` at the corner's own point (fast: ff, 1.32 V,
125 C; slow: ss, 1.08 V, -40 C), copies the run folder to ``opposite/``, swaps the cornerRES and cornerCAP
.lib sections (wcs at fast, bcs at slow), writes the kit's .spiceinit with ``set num_threads=1`` appended,
runs ``ngspice -b run.sp`` there with PDK=ihp-sg13g2 and prints the bench's figures against their limits.
Only the two .lib lines differ between the decks (checked with diff). It exits 2 on an error line, a missed
event, a missing, repeated or garbled figure or a non-zero ngspice exit, and 1 on a missed limit.
ladder_ua is printed but not judged, because ladder_current is specified at typical only.
tests/test_rc_crossing.py holds the swap to the headers of the real fast and slow runs
(tests/cases/rc_crossing/), and fails a header without a RES or CAP section, a section loaded twice and
an unknown section name, and a log with a missed event, an error, a failed meas or a garbled figure.

Runs (schematic, one core, one run at a time; wall time covers the signoff run and the swapped run):

=====================================  ==========================  ==========================  ======  ========
Command                                Own R and C (signoff)       R and C opposite            Wall    Ended
=====================================  ==========================  ==========================  ======  ========
``rc_crossing.py regulator             vvss_error_mv 10.17,        vvss_error_mv 11.88,        121 s   21:48:02
--corner fast`` (ff 1.32 V 125 C)      ladder_ua 0.675             ladder_ua 0.406
``rc_crossing.py regulator             vvss_error_mv 11.01,        vvss_error_mv 7.19,         141 s   21:51:32
--corner slow`` (ss 1.08 V -40 C)      ladder_ua 0.277             ladder_ua 0.461
``rc_crossing.py startup               settle_us 0.614,            settle_us 1.130,            146 s   21:53:58
--corner fast`` (ff 1.32 V 125 C)      overshoot_mv 37.79          overshoot_mv 36.50
``rc_crossing.py startup               settle_us 4.292,            settle_us 2.533,            103 s   21:55:41
--corner slow`` (ss 1.08 V -40 C)      overshoot_mv 17.01          overshoot_mv 19.79
=====================================  ==========================  ==========================  ======  ========

The two crossings were run from the decks of the earlier crossing runs (build/sim/logic/cross_*), copied to
/tmp/logic/rc/<bench>_<corner>_<vdd>/ and swapped and judged with the same functions
(/tmp/logic/rc/extra.py, scratch):

===========================  ==========================================  =====  ========
Point, R and C               Figures                                     Wall   Ended
===========================  ==========================================  =====  ========
regulator, ss 1.32 V -40 C,  vvss_error_mv 5.24, ladder_ua 0.461         70 s   21:57:26
bcs
startup, ss 1.32 V -40 C,    settle_us 1.749, overshoot_mv 22.02         106 s  21:59:12
bcs
regulator, ff 1.08 V 125 C,  vvss_error_mv 12.45, ladder_ua 0.406        56 s   22:00:08
wcs
startup, ff 1.08 V 125 C,    settle_us 1.148, overshoot_mv 39.34         44 s   22:00:52
wcs
===========================  ==========================================  =====  ========

Every judged figure meets its limit (vvss_error_mv at most 15 mV, settle_us at most 5 us, overshoot_mv at
most 40 mV). The closest is the startup overshoot at ff, 1.08 V, 125 C with R and C at wcs: 39.34 mV,
0.66 mV under the limit, against 37.56 mV with R and C at bcs. The slower rhigh and cap_cmim at wcs also
stretch fast settling from 0.63 to 1.15 us. The VVSS error at ff grows by 1.7 to 2.1 mV with R and C at wcs.
The ladder current follows the resistor corner, not the MOS corner: 0.406 uA at ff with wcs and 0.461 uA at
ss with bcs, against 0.675 and 0.277 uA with R and C at the MOS corner's own section. The startup runs at
ss, 1.08 V, -40 C print three "singular matrix" warnings with either R and C section, so they come from
the bench, not from the swap.

Forced weak cell for the search's hot hold (R5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The aim was one bitcell sized so that its static hold failure falls at code 6 to 10 (VVSS 0.24 to 0.40 V) at
1.08 V, 125 C, typical, to show the search recording a lower code. The size was looked for first with the
deck of tools/hold_margin.py (one cell, loop broken, access devices off on bitlines at VDDARRAY, nominal
typical, 125 C), with one or two devices of the cell resized (scratch /tmp/logic/r5/size.py, size2.py and
extend.py, about 1 s a run, at 21:45 and from 22:01 to 22:03). Hold margin in mV at codes 0, 6, 10 and 15:

================================================  =====  =====  =====  =====
Cell                                              0      6      10     15
================================================  =====  =====  =====  =====
as drawn (pull-downs 0.40/0.13 um)                411.5  340.1  276.2  180.0
XPD1 0.15/0.13 um                                 405.5  336.6  273.3  175.1
XPD1 0.15/1 um                                    369.4  328.7  253.5  158.3
XPD1 0.15/3 um                                    337.3  308.0  267.0  163.4
XPD1 0.15/10 um                                   300.5  278.5  250.0  172.0
XPD1 0.15/30 um                                   265.9  248.4  224.1  173.8
XPD1 0.15/100 um                                  225.4  211.9  191.3  147.4
both pull-downs 0.15/10 um                        354.0  302.1  256.2  182.4
XPD1 0.15/10 um, XPU1 2/0.13 um                   205.4  190.7  169.7  124.9
XPD1 0.15/0.13 um, XPU1 0.40/0.13 um (widths      388.5  321.0  255.7  152.0
swapped)
XPD1 0.15/10 um, XPU1 0.15/10 um                  299.4  240.4  194.2  125.5
XPD1 0.15/10 um, XPU2 0.15/10 um                  196.7  199.4  189.4  152.5
XPU1 0.15/10 um                                   250.3  238.0  211.1  147.9
XPU1 0.15/100 um                                  164.5  164.5  149.5  105.5
XPD1 as sg13_hv_nmos 0.40/0.45 um                 352.8  264.9  177.9  57.8
XPD1 as sg13_hv_nmos 0.30/2 um                    310.5  242.0  158.1  32.8
XPD1 as sg13_hv_nmos 0.15/10 um                   256.5  200.7  126.0  4.5
XPU1 as sg13_hv_pmos 0.30/0.45 um                 329.2  286.6  238.3  156.7
XPU1 as sg13_hv_pmos 0.30/2 um                    267.1  234.0  191.7  119.8
================================================  =====  =====  =====  =====

Failure: no one-cell sizing places the failure point in the ladder's range
   A narrower, longer pull-down lowers the margin at low codes, but at the top of the range it moves it by
   no more than 33 mV, even at 0.15/100 um. Extending the sweep past code 15, the as-drawn cell and the
   cell with XPD1 at 0.15/10 um both keep a margin until VVSS is about 0.92 to 0.96 V (0.12 to 0.16 V
   across the cell). Only a thick-oxide pull-down of 0.15/10 um, a device change rather than a sizing
   slip, comes near: its margin reaches 0 between VVSS 0.60 and 0.64 V, just above code 15.

Cause
   In hold every device is either fully on or off, and the latch keeps a gain above one down to a
   supply of about 0.12 V at 125 C. A size ratio moves an inverter's switching point only by about
   nUt/2 per e-fold of current ratio (some 22 mV at 125 C), so closing a lobe at 0.7 to 0.8 V across the
   cell would take a ratio of about a million. This is R15's finding from the other side: the static failure
   point lies above the ladder's range, for the drawn cell and for any one-cell sizing tried.

Not done
   Because the failure point could not be placed at code 6 to 10, the patch
   tests/cases/forced_seed/weak_cell.patch, tools/forced_seed.py and the make target forced_seed were not
   written, and the search at 125 C and the 25 C hold were not run. Nothing under spice/ was changed.


Retention core layout
---------------------

The footer, the ladder with its selector and the follower are drawn by layout/baril_retention_core.py
(gdstk, plain rectangles) into build/layout/. Every cell is one row of devices with a Metal3 track for each
net above it. Each terminal rises on its own Metal2 column to its net's track, so no two wires of
different nets cross on one layer. The ports are the first tracks, labelled at the left end on Metal3
(30/2 pin, 30/25 text) in the schematic's order. Resistor chains and MIM capacitors hang below the row. The
MIM plates reach their tracks on Metal4 (bottom plate through a Metal5 tab, top plate through a TopMetal1
lead, TopVia1 and a Metal5 island).

Device drawing
   Source and drain contacts sit 0.29 um from the gate (the kit's minimum is 0.11 um), so that the gate's
   own Metal2 riser fits between them at 0.435 um pitch. The drawn diffusions are therefore 0.52 um long,
   against the 0.34 um that the schematics' ad and as assume, and the extracted netlists carry about 1.5
   times the schematics' junction area. The footer is ten 2 um fingers with shared diffusions (source at
   both ends) and one gate contact past the last finger. Devices under 0.3 um wide are drawn with 0.3 um
   contact pads, as the kit's PCell draws them.

Matching
   The follower's input pairs are drawn as 2/4 um halves. The PMOS well (bulk tp) holds XPS, XP1, XP2, XP2,
   XP1, XPS in that order (S A B B A S), the NMOS pair XN1, XN2, XN2, XN1. The ladder's fifteen 30.6 um rhigh
   segments are in one row at 1.5 um pitch, with a dummy at each end shorted to VSS. XRB2 is 27 segments of
   30 um and XRB1 13 of 30.77 um (400.01 um), each chain with its own two dummies.

Ties
   Each device group has a tap strip (ptap to VSS, ntap to its well's net) along its whole length, 0.7 um
   below the devices. The kit's deck asks for no guard ring (the LU rules hold with the strips), and none is
   drawn.

DRC and LVS attempts
   All runs are ``signoff run signoff/baril_retention_core.toml --only drc,lvs -j 1`` (drc takes 12 to 14 s,
   lvs under 10 s).

   1. baril_footer: DRC failed CntB.a1, CntB.b2, Cnt.b and CntB.h1 in the tap strip (13 s). The contact row
      snapped each edge of a contact on its own, so some contacts came out 0.165 um wide and the deck read
      them as bars. The row's origin is now snapped once and every contact is placed on the 0.34 um pitch
      from it. LVS passed.
   2. baril_footer: DRC and LVS clean (12.6 s).
   3. baril_ladder: DRC and LVS clean at the first run (13.0 s).
   4. baril_vreg: DRC clean, LVS failed: XRB1 came out 390 um, because the whole bias chain was drawn as
      40 segments of 30 um (13.7 s). XRB1 is now its own chain of 13 segments of 30.77 um.
   5. all three cells DRC and LVS clean (13.3 s).

Follower settles late on its extracted wiring
   With all three cells extracted, the regulator deck's own per-code lines (``signoff sim`` on a copy of
   signoff/baril.toml with the three layout keys, ``regulator --corner typical``, 9 runs, 14 min 21 s) gave
   a worst VVSS error of 21.1 mV at -40 C and 1.08 V, against 8.9 mV from the schematic (build/sim/core/
   reg_typ2). The deck printed no figures, because its bias probe (see below) found nothing. Runs with one
   cell class extracted at a time (``--at temp=-40 --at vdd=1.08``, about 70 s each) put the whole loss on
   the follower: ladder and footer extracted gave 8.9 mV, the follower alone 19.6 mV. A waveform run of the
   first six codes showed the cause. After each code step, where the bench load also turns off, VVSS
   recovers from about 120 mV below its level about 1 us later than in the schematic, and the unloaded
   sample 5 us after the step catches the overshoot (+18 mV at codes 3 to 5). The extracted GP and GN
   carried 82 and 87 fF of wiring, almost all of it coupling to the next Metal3 track at 0.5 um pitch
   (GP to GN 33 fF, GN to ENB 34 fF), next to 100 fF of Miller capacitance.

   1. Track pitch 1.2 um in the follower, output stage placed beside the Miller capacitors: GP 49 fF, GN
      47 fF, worst error 15.2 mV at -40 C and 1.08 V (69.5 s).
   2. The high-impedance nets (GP, GN, A1, B1, NB1, NB2, VFP, VFN, TP, TN, BN, BD, VREF, FB) on the lowest
      tracks, so that their Metal2 risers are short: GP 19.6 fF, GN 23.5 fF, A1 19.1 fF, worst error
      9.7 mV at -40 C and 1.08 V (89.2 s), against 8.9 mV from the schematic. DRC and LVS clean (18 s).

Bias probe in the regulator and startup decks
   The regulator and startup decks read the follower's bias as @n.xcore.xvreg.xbn1.nsg13_lv_nmos[ids]. The
   extracted netlist renumbers devices, so with the follower's layout key in signoff/baril.toml both decks
   lose bias_i (regulator) and bias_final and t_bias (startup), and print no figures. The follower's layout
   key is therefore held back until those decks read the bias in a way that survives extraction, for example
   the current of a port or a net voltage. The footer and the ladder do not have this problem.

Retention core configuration
   signoff/baril_retention_core.toml (kind analog) lists the three cells and one row, core_vvss_error: the
   deck layout/retention_core_hold.sp holds code 13 (0.52 V) on the whole retention core with the array
   replaced by its 1.9 uA leakage and a 0.36 pF cap_cmim, and judges the larger VVSS error before and after
   the load step against 15 mV. ``signoff run signoff/baril_retention_core.toml -j 1`` gave SIGNOFF PASS in
   19.6 s (drc, lvs, pex, spec, faults). Extracted figures: 1.07 mV at typical, 0.83 mV at slow, 3.61 mV at
   fast (3 to 4 s a corner). The planted fault (tests/faults/footer_source_uncontacted.patch) is caught by
   lvs in 2 s. ``signoff extract signoff/baril_retention_core.toml`` wrote build/extracted/ for all three.

Regulator deck with all three cells extracted (after the track changes)
   ``signoff sim`` on a copy of signoff/baril.toml with all three layout keys, ``regulator --corner
   typical`` (9 runs, -j 1, about 12 min). No figures (bias probe), per-code lines only: worst 10.97 mV at
   -40 C and 1.08 V (code 1, unloaded), 8.9 to 9.9 mV at the other eight points, against 8.2 to 9.2 mV from
   the schematic (build/sim/core/reg_typ2).

Macro benches on the extracted ladder and footer
   signoff/baril.toml gives baril_ladder and baril_footer their layout keys (parasitics "c").
   ``signoff sim signoff/baril.toml regulator --corner typical -j 1 --out build/sim/layout/reg_typ`` (12 min
   43 s, follower still from its schematic): vvss_error_corners 8.335 mV at typical, vvss_accuracy 9.24 mV
   at the worst point (125 C, 1.08 V, nine points from 8.18 to 9.24 mV), ladder_current 0.4005 uA. The
   schematic run gave 8.335 mV, 9.24 mV and 0.4005 uA, so the drawn ladder and footer change none of them.

Follower's layout key held back: start-up overshoot at code 0
   Once the regulator and startup decks read the bias as the voltage across the bias resistor (no device
   probe), the follower's key was tried in signoff/baril.toml.
   ``signoff sim signoff/baril.toml regulator --corner typical -j 1 --out build/sim/layout/reg_typ_vreg``
   (12 min 38 s, all three cells extracted): vvss_error_corners 9.12 mV, vvss_accuracy 10.97 mV at -40 C and
   1.08 V (nine points from 8.88 to 10.97 mV), ladder_current 0.4005 uA, bias 21.3 nA (schematic 21.6 nA).
   ``signoff sim signoff/baril.toml startup --corner typical -j 1 --out build/sim/layout/startup_typ``
   (58 s): startup 1.09 us, but startup_overshoot 40.07 mV at code 0, over its 40 mV limit (schematic
   20.6 mV, build/sim/main/start_typ). With only the follower extracted the deck gave 40.05 mV, with only the
   ladder and footer 20.6 mV, so the follower's wiring causes it. A waveform run of code 0 shows the
   hand-over kick on VVSS at 170 ns at 34 mV (schematic 20.6 mV), VREF lifted to 58 mV through the input pair
   (schematic 37 mV), and a second VVSS peak of 40 mV at 450 ns as the follower tracks VREF back.
   Attempt: VREF on a track between VSS and VDDARRAY, away from FB and TP (VREF wiring 22.0 fF, 12.1 fF of it
   to VSS): 39.68 mV at code 0 (57 s), under the limit by 0.3 mV only. That is no margin for the other
   corners, which were not run, so the follower keeps its schematic in signoff/baril.toml and the key was
   taken out again. It stays drawn, DRC and LVS clean, in signoff/baril_retention_core.toml.
   The regulator deck on that state (all three extracted, copy of signoff/baril.toml, ``regulator --corner
   typical -j 2``, 7 min 08 s, build/sim/layout/reg_typ_all3b): vvss_error_corners 9.30 mV, vvss_accuracy
   12.33 mV at -40 C and 1.08 V (nine points from 9.05 to 12.33 mV), ladder_current 0.4005 uA. Moving VREF
   cost 1.4 mV of accuracy at the worst point for 0.4 mV of overshoot.
   The other corners with all three cells extracted (copy of signoff/baril.toml, one ``signoff sim`` per
   bench and corner, -j 1, two at a time, 16 min 20 s in all): startup_overshoot 76.4 mV at slow and
   44.6 mV at fast (schematic 37.8 mV at fast, build/sim/core/start_fast1), vvss_error_corners 19.36 mV at
   slow and 10.71 mV at fast (ladder and footer extracted, follower schematic: 11.02 and 10.17 mV,
   build/sim/main/reg_x_slow and reg_x_fast). sf and fs were not run. So the follower as drawn misses
   startup_overshoot at typical, slow and fast, and vvss_error_corners at slow. Its layout key stays out of
   signoff/baril.toml. The next step is a compact follower floor plan (two rows facing a shared channel,
   Miller capacitors beside the output stage) with the bias and output nets well under 20 fF, judged on the
   startup deck at slow first, since it moved most.

Final state
   ``make layout`` then ``signoff run signoff/baril_retention_core.toml -j 1``: SIGNOFF PASS, 20.3 s (drc,
   lvs, pex, spec, faults). core_vvss_error 1.07 mV (typical), 0.82 mV (slow), 3.61 mV (fast), all from the
   extracted cells. ``signoff extract signoff/baril_retention_core.toml`` wrote all three netlists.
   ``python3 -m pytest -q tests``: 280 passed. Areas: footer 126 um2, ladder 7,539 um2, follower
   24,490 um2.


Access bench stalled late at slow
---------------------------------

Failure
   CI on a clean clone of commit c6ec29d ended in SIGNOFF FAIL after 57 minutes (spec 2,435 s, faults 956 s,
   the three planted faults of baril.toml caught). Every row passed or was pending except function,
   read_access and bitline_differential at slow, where the access bench stopped with "Timestep too small" at
   356 ns at node xclk_buffer.net1 at -40 C. A design run of the same bench reproduced the stall at the
   same time point. The second configuration, signoff/baril_retention_core.toml, was not reached, because
   the test command stops at the first failing configuration.

Cause
   The extracted ladder and footer changed the netlist, and with it the step history, and the stall that had
   only been seen in the first few nanoseconds moved to 356 ns. The bench retried only stalls before 35 ns.

Fix
   The access bench, and the retention bench for written programs, retry a stall with the next supply ramp
   wherever it falls, and fail when every ramp stalls or on any other error. A run that finishes is judged on
   its data and timing as before. The access bench's minutes went from 25 to 50, since a late stall costs
   most of a run before the retry.

CI run of the third pass
------------------------

``.ci/run`` on a clean clone of commit 5c93029 (HOME empty, CI=true) exited 0 after 3,581 s (60 minutes).
signoff/baril.toml ended SIGNOFF OPEN: spec 20 of 21 rows passed in 2,714 s, and the one left,
retention_mismatch, is on signoff/pending; the three planted faults were caught in 847 s. At slow the access
bench stalled at 356 ns with the 2 ns ramp and passed with the 3 ns ramp (2.096 ns, 0 errors).
signoff/baril_retention_core.toml ended SIGNOFF PASS (DRC, LVS and pex of the three drawn cells,
core_vvss_error 3.61 mV at fast, the planted layout fault caught). pytest passed 280 tests. The README's
results table and the datasheet take their figures from this run.



Fourth pass
===========

Follower under mismatch, continued (R21)
----------------------------------------

The thirteen sizings of the third pass kept the replica XFN1 and fought its failure, B1 falling low enough
that XFN1 took the whole a1 branch. Here we first asked which devices set the offset, then removed XFN1, and
then repaired the start-up that the larger mirror cost.

Follower-only bench
~~~~~~~~~~~~~~~~~~~

A scratch deck held the follower alone (VREF stepped to the code, REG_EN at 0.5 us, a current sink for the
array leakage, 0.6 pF on VVSS as the stability deck measures) and read VVSS minus VREF at 14 us, one
ngspice run a seed, 40 seeds, about 1 s a run. Its seeds are not the macro's seeds, because the draws follow
the netlist order, so it gives a sigma and the macro's trim_search bench gives the figures for the five seeds.
The kit's mismatch can be switched off per instance (mm_ok=0), so a run with only one group of devices
drawn shows that group's share. For the file of the third pass at typical, 125 C, 0.2 uA, code 0:

=======================================  ==========  ==========
Devices drawn                            sigma, code 0  sigma, code 13
=======================================  ==========  ==========
all                                      396 mV      177 mV
XNC1, XNC2 (0.3/0.13 um)                 284 mV      182 mV
XPC1, XPC2                               2.0 mV      2.4 mV
input pairs                              0.5 mV      1.5 mV
class-AB stage and replicas              0.2 mV      2.3 mV
cascodes XNK1, XNK2                      0.8 mV      0.3 mV
=======================================  ==========  ==========

So nearly all of the offset is the summing mirror, as the third pass found. Its threshold error reaches the
input multiplied by the mirror's current over an input device's current, 55 over 15 nA at code 0.

Removing XFN1
~~~~~~~~~~~~~

XFN1 sits in parallel with XFP1 between A1 and B1. Deleting it changed no nominal figure of the follower-only
bench by more than 0.5 mV at any of six corner and temperature points and six codes (e1), and it removes the
reason B1 had to track GN. With B1 free, a long mirror became possible again:

===========  =====================================================  ============  ============
Variant      Change from e1                                          sigma code 0  sigma code 13
===========  =====================================================  ============  ============
e2a          XNC 0.3/12 um                                           3.4 mV        3.2 mV
e2b, e2c     XNC 0.3/30 and 0.5/40 um                                2.0 mV        6.7, 9.5 mV
e4           e2a, tail 45 nA                                         2.7 mV        2.6 mV
e5           e4, XPC1 and XPC2 as two 8/2 um segments                2.3 mV        2.2 mV
===========  =====================================================  ============  ============

e5 passed the macro screen (``signoff sim signoff/baril.toml trim_search --corner typical --samples 5 --at
trim_code=0,13 --at pattern=0 --at vdd=1.08 --at temp=125 -j 3``, 2 min): worst 8.9 mV at code 0 and 3.3 mV
at code 13, then 8.0 mV at code 5 and 3.4 mV at code 15. The regulator bench met at slow, -40 C (9.31 mV) and
at fast, 1.08 V, 125 C (9.46 mV). It failed elsewhere:

- The startup bench at slow overshot 41.5 mV (limit 40) and at sf 44.6 mV. The stacked XPC1 and XPC2 put
  0.45 pF more on BD and slowed the bias start.
- The stability bench at slow printed no phase margin: its operating points lost the cells (see below).
- e2a and e4 overshot 61.6 and 98.9 mV at fast. A waveform of e2a at fast, code 13 showed B1 lifted to 853 mV
  by the boost and coming down over a microsecond, the long mirror's gate charge.
- A long mirror of moderate width (4/3 um, g3) sat with B1 at 12 mV at fast, 1.32 V, 125 C, where its low
  threshold gives almost no gate voltage. XNC1 then ran in triode, the mirror gain rose and VVSS stood 50 mV
  above its code. A tail of 60 nA (g1) also starved A1 at fast, because the bias is twice as strong hot and
  the NMOS tail mirror runs 1.2 times XPS there (measured 77.5 against 64.4 nA at fast).

Short segments again
~~~~~~~~~~~~~~~~~~~~

Without XFN1, the mirror can be a stack of 0.13 um segments for its threshold alone, which keeps B1 a
short-channel gate voltage at every corner. The stacks of the third pass (a10 to a13) had kept XFN1.

=====  ==================================================  ============  ============  ==================
Run    Follower                                            sigma code 0  sigma code 13  startup, slow
=====  ==================================================  ============  ============  ==================
k1     e1, XNC twelve 3.6/0.13 um segments                 4.3 mV        2.9 mV        6.0 us (missed)
k4     k1, tail 45 nA, Miller 0.15 pF                      3.4 mV        2.1 mV        6.1 us (missed)
k7     k4 with Miller 0.1 pF, NMOS tail two thirds         3.5 mV        2.9 mV        4.7 us, 37 mV
=====  ==================================================  ============  ============  ==================

The macro screen of k7 gave 7.7 mV worst at code 0 and 6.6 mV at code 13. At slow the startup waveform of k1
and k7 showed VVSS held at VSS for the first microsecond while VREF rose, because B1 starts from 9 mV and the
larger gate charge of the stacks takes that long to fill from XFP1. A PMOS that parks B1 at VDDARRAY while the
follower is off (k9) cut the slow start-up to 3.5 us but overshot 45.9 mV at code 0 at typical, where the
parked B1 then held GN low after the hand-over. It was not kept.

Overshoot at the hand-over at sf, code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every variant, and the file of the third pass (39.4 mV, 0.6 mV inside the limit), overshot near 40 mV at sf,
code 0. A waveform of k4 at 10 ns steps showed VVSS jump by 36 mV within 10 ns of FOOT_EN falling, with GP
and GN lifted the same amount through the Miller capacitors. While the footer holds VVSS at VSS, XON has no
drain voltage, so the loop winds GP down on its own offset and XOP drives up to 2 uA into the footer. The
fix gives the follower the footer's enable (port HOLD) and clamps GP one PMOS diode below VDDARRAY while it is
high (XHS, XHC), so XOP passes only a quarter of the clamp current. A full park of GP at VDDARRAY (k7h) also
removed the overshoot but started GP so far from its level that the slow start-up took 6.4 us.

===========  ===============================================================================
Run          startup bench, settle and overshoot, codes 0, 13, 15
===========  ===============================================================================
k10, slow    0.15 us 5.4 mV, 4.87 us 37.6 mV, 4.76 us 18.0 mV
k10, sf      0.15 us 0.8 mV, 4.03 us 19.9 mV, 3.63 us 9.6 mV
k13, slow    0.15 us 5.5 mV, 4.32 us 27.4 mV, 4.35 us 15.4 mV
k13, sf      0.15 us 0.8 mV, 3.72 us 20.2 mV, 3.34 us 8.7 mV
k13, fast    0.15 us 2.5 mV, 0.98 us 26.5 mV, 1.04 us 26.0 mV
k13, typical 0.15 us 1.0 mV, 2.60 us 21.8 mV
k13, fs      0.15 us 1.7 mV, 1.35 us 22.9 mV, 1.43 us 20.0 mV
===========  ===============================================================================

k10 is k7 with the clamp. At slow, code 13 a waveform showed VREF itself overshooting its level by 21 mV,
pushed through the input devices' gate capacitance while VVSS slewed, so k13 halves the four input devices
and XPS to 2/4 um. Each is still 8 um2, and the follower-only bench gave a sigma of 3.7 mV at code 0 and
3.1 mV at code 13. An eight-segment mirror (k11) started faster but doubled the sigma (6.7 mV at code 0).

Phase margin
~~~~~~~~~~~~

k13 lost the phase margin. The stability bench at slow gave 47.5 deg at code 2 and 46.1 deg at code 3
(limit 50), and the run was stopped there. A loop-gain version of the follower-only bench (AC through the
same 1 GH and 1 F break, 0.6 pF, no array, about 1 s a point) read 2 to 3 deg above the stability bench for
the file of the third pass (57 against 54.4 deg at slow, code 10) and showed where the margin went:

=================================================  ==========================================
Follower                                           phase margin at slow, -40 C, codes 1 to 10
=================================================  ==========================================
third pass                                         67 to 57 deg
third pass with the 45 nA tail and two-thirds NT   59 to 48 deg
third pass with the 2/4 um input devices            69 to 59 deg
k13 with the mirror of the third pass              61 to 50 deg
k13                                                54 to 43 deg
k13 with 0.15 pF Miller capacitors                 62 to 52 deg
k13, output eight times the replicas (k15)         70 to 64 deg
=================================================  ==========================================

At slow and light load the output pole, the output stage's quiescent transconductance over the 0.6 pF of
VVSS, sits near the unity-gain frequency, and the larger tail raised that frequency by half. A larger Miller
capacitor would slow the start-up, so k15 doubles the output stage instead (XOP, XON1 and XON2 at 1.2/0.13 um,
eight times the replicas, and XHC at four times XOP). The output's quiescent current doubles with it.

The file in the tree is k15. The stability bench gave 69.1 to 63.9 deg at slow over codes 1 to 5 and 82.8 to
61.1 deg at fast over codes 1 to 6 before the runs were left to finish in CI. The startup bench gave:

===========  ===============================================================================
Corner       settle and overshoot at codes 0, 13 and 15
===========  ===============================================================================
slow         0.15 us 2.3 mV, 3.88 us 16.9 mV, code 15 not read
sf           0.15 us 0.6 mV, 2.91 us 7.2 mV, 3.56 us 1.2 mV
fast         0.15 us 1.3 mV, 0.75 us 11.5 mV, 0.79 us 12.0 mV
typical      0.15 us 0.6 mV, 2.04 us 9.1 mV, 2.26 us 5.9 mV
fs           0.15 us 0.9 mV, 1.04 us 10.3 mV, 1.12 us 9.9 mV
===========  ===============================================================================

Its macro screen at the five seeds, 1.08 V and 125 C stayed within 0.99 mV at code 0, 12.5 mV at code 4,
12.9 mV at code 5 and 7.7 mV at code 13, the worst being seed 5 in the crossover between the pairs. There the
follower-only bench also puts its largest sigma (5.9 mV at code 3, 5.3 mV at code 5 for k13), because each
pair has only part of the tail. The startup bench now runs with rshunt, because without it the REG_EN
buffer's inner node stopped the run at slow and sf on three of these netlists. The stability bench now
samples the stacks' inner nodes and the hand-over clamp's nodes from its transient like the other follower
nodes. Without them the operating points of k13 at slow, code 0, lost the cells (loop gain below unity,
cell split near zero), and e5, whose stacked current sources added nodes in the same way, printed no margin
at slow either.

Retention current against code with this follower (R7)
-------------------------------------------------------

``make retention_sweep CORNER=fast`` (run as its two commands with ``-j 2``, 10 min 37 s, schematic) gives
3.36 uA at code 0, 3.01 uA at code 1, 2.79 uA at code 2 and 2.26 uA at code 13. The follower and bias
branch is now 0.71 to 0.87 uA (0.60 to 0.64 uA before), from the 45 nA tail and the doubled output stage,
and the array and ladder branches are unchanged. Code 1 misses the 3 uA limit by 15 nA, so c_min rises
from 1 to 2. trim_search.C_MIN follows the table, and the known-answer tables are now fail_at_5 (code 2,
kept) and fail_at_4 (code 1, rejected).

make trim, fourth pass
----------------------

Every die was searched again on this netlist, the five nominal corners at ``-j 1`` each and the five seeds
at ``-j 5``, side by side on the 8 cores with two other jobs running, so the times below are long.

- typical, fast, sf and fs: every code passed both patterns (search 32 runs, about 40 minutes wall each),
  so each keeps code 13 and is checked on the whole macro at code 15.
- slow: the first search stopped. With gear the runs at codes 13 and 14 (inverse) stalled 0.374 us in
  ("timestep too small" on the REG_EN buffer's inner node), and at codes 6 and 12 (inverse) every cell of
  the array changed state within one 11 ns step at that same instant, while codes 7 to 11 passed. Nothing
  in the circuit happens there, so it is the integration, not the cells. The same decks with method=trap ran
  to the end with every cell held (scratch copies of the run folders, by hand with ngspice). The search
  deck now integrates with trap, and the slow die was searched again with it (``tools/trim_run.py
  --corner slow -j 6``): every code passed both patterns. The other nine dies were searched with gear
  before this change. The fs die had kept code 8 because its gear table failed code 11 with all 256 cells
  of the checkerboard wrong, the same fault. Searched again with trap it failed code 15 the same way
  (every cell, checkerboard), so trap is no cure, and the fs search with trap was stopped before its check;
  the recorded fs code is the gear search's 8, with its whole-macro check at code 10 agreeing. A forced-seed search on a scratch copy found the same kind of fault, a whole column
  changing state in one step while one weak cell flipped, with the 20 ns step cap of the search deck (see
  "Forced weak cell, fourth pass" below).
- The five seeds: every code passed both patterns at every seed, with VVSS within 12.9 mV of its code in
  every run (worst seed 5, codes 1 to 5). Their whole-macro checks at first stalled on the clock net 1.2 to
  2.4 ns into every supply ramp (2, 3 and 2.5 ns); the nominal die on the same deck does not. Scratch runs
  of seed 1's check deck, stopped at 40 to 100 ns, stalled with ramps of 1, 1.5, 4, 6, 20 and 60 ns, at
  about the same fraction of the ramp, and with method=trap, gmin=1e-10, KLU, a 0.02 ns step cap or
  rshunt=1e8, and got through with a 0.1 ns step. benches/access.py tries that step after the three ramps.
  The checks were then run again on the recorded search (a scratch driver calling tools/trim_run.py's own
  check and record steps, the search not repeated, 34 min 40 s on five cores). Seeds 1, 2 and 3 passed
  their checks at code 15 and are recorded with code 13. Seeds 4 and 5 stalled with the 0.1 ns step too
  (0.52 and 0.51 ns in). In scratch runs seed 4 stalled with 0.05, 0.2, 0.5 and 10 ns and got through 40 ns
  with 0.3 ns, which is now the fifth ramp, but neither check was run again with it.

Forced weak cell, fourth pass (R5)
----------------------------------

The case is now built as a forced mismatch draw rather than a sizing slip.
tests/cases/forced_seed/weak_cell.patch (a deliberate test case, applied to a copy of
spice/baril_array.spice) places one cell, XC6_9, whose four latch devices carry 0.30 V threshold shifts
as series gate sources, because the kit's sg13_lv devices take no threshold-shift parameter. The kit's
one-sigma threshold mismatch is 17.1 mV for a pull-down and 15.8 mV for a pull-up, so these are 17.5 to 19
sigma, far beyond any seed. Six sigma on all four latch devices, each in its worst direction, still left
81.4 mV of hold margin at code 15 in the hold-margin deck, so no seed-sized draw places the failure point
inside the ladder's range. With the forced shifts the cell's margin at 1.08 V and 125 C is 10.1 mV at code 8
and zero from code 9 (about 0.345 V), and at 25 C zero from code 10.

Hold at 25 C (trim search bench in the patched copy, inverse pattern): code 8 held for 2 us and for 100 us,
and at codes 9 to 13 the cell flipped 25 to 40 ns after VVSS passed its failure point, well inside the 2 us
hold. A one-cell deck showed that a cell survives 2 us only within about 10 uV of shift from its fold
(0.27262 V flips after 2.76 us, 0.27261 V holds for 1 ms), because near its fold the cell's devices carry
near-threshold currents. The slow drift of R5 (85 us at 25 C) belongs to a cell that fails at 0.12 to
0.16 V across it, outside the ladder's range. So the first half of R5's case, a 2 us hold that passes where
a long hold fails, was not shown, and no cell failing inside the ladder's range was found that would show it.

Search at 125 C in the patched copy, two cores, on the follower of the fourth pass before its output stage
was doubled: with the search deck of that time (gear, 20 ns step cap) codes 0 to 7 passed and code 8 failed
first, which by the rule gives code 5, but code 13 (inverse) lost all sixteen cells of column 9 in one step
and code 14 stalled, so trim_run.py recorded nothing (8 min 29 s; ``tools/forced_seed.py -j 2`` gave the
same, 9 min 4 s). With reltol 1e-4 codes 13 and 14 finished but 10 and 11 stalled (12 min 27 s). With a
5 ns step cap all 32 runs finished, only XC6_9 failed, from code 8 on the inverse pattern, and the table
gives code 5 against 13 for the nominal die (22 min 28 s). The whole-macro check of that table at code 7
then lost one bit (23 min 57 s), so the record step refused the die; which cell was lost was not found.
The same kind of numerical fault showed in the slow and fs searches of the nominal netlist (see "make trim,
fourth pass"), and the search deck now integrates with trap. The forced-seed search was not run again with
trap. tools/forced_seed.py and ``make forced_seed`` (not in CI, it costs a search) apply the patch to a
fresh copy, run the search and fail unless the kept code is below 13; tests/test_forced_seed.py covers its
parsing and the patch.

Crossings with this follower
----------------------------

tools/rc_crossing.py as in the third pass, one run at a time on one core while the trims ran (so the wall
times are long). Schematic; signoff's run has R and C at the MOS corner's own section, the second run has
them opposite.

==========================================  ==============================  ==============================  =====
Point                                       Own R and C (signoff)           R and C opposite                Wall
==========================================  ==============================  ==============================  =====
startup, ff 1.32 V 125 C                    0.79 us, 12.0 mV                1.74 us, 2.6 mV                 290 s
startup, ss 1.08 V -40 C                    3.88 us, 16.9 mV                2.19 us, 20.1 mV                312 s
regulator, ff 1.32 V 125 C                  4.26 mV                         5.13 mV                         308 s
regulator, ss 1.08 V -40 C                  5.60 mV                         stalled at 4.93 us (REG_EN)     225 s
startup, ss 1.32 V -40 C                    3.85 us, 7.7 mV                 1.99 us, 9.6 mV                 348 s
regulator, ss 1.32 V -40 C                  4.72 mV                         2.92 mV                         359 s
startup, ff 1.08 V 125 C                    0.76 us, 14.6 mV                1.65 us, 2.9 mV                 305 s
regulator, ff 1.08 V 125 C                  4.45 mV                         5.52 mV                         358 s
==========================================  ==============================  ==============================  =====

Every figure that was measured meets its limit. The regulator run at ss, 1.08 V, -40 C with R and C at bcs
stopped with "timestep too small" on REG_EN 4.93 us in, so that crossing was not shown on this follower.

Follower extracted
------------------

With a copy of signoff/baril.toml that adds the follower's layout key (GDS of the drawn netlist above), the
startup bench gave 2.88 us and 3.9 mV at slow, 1.33 us and 3.8 mV at sf, 0.66 us and 2.6 mV at fast,
0.86 us and 3.9 mV at typical and 0.88 us and 3.9 mV at fs, against 3.88 us and 16.9 mV at slow from the
schematic. The regulator bench gave 5.65 mV at slow and 4.58 mV at fast. The retention bench at fast gave
0 errors and 2.254 uA (follower and bias 0.867 uA, VVSS 3.1 mV from its code). The stability bench at slow
read 63.8 degrees at code 1 falling to 55.9 degrees at code 11 and rising to 64.8 at code 14, and then hit its
20 minute limit on a machine running ten other jobs. Why the extracted follower settles faster than its
schematic was not found; its junction areas are about 1.5 times the schematic's and every follower net
carries 15 to 50 fF more. The stability bench at the other corners, the regulator at typical, sf and fs, and
the access bench were not run with the follower extracted, so the macro configuration keeps its schematic.

CI run of the fourth pass
-------------------------

``.ci/run`` on a clean clone of commit 59b9330 (HOME empty, CI=true), started at 05:53, exited 2 after
3,716 s (62 minutes) with SIGNOFF FAIL on signoff/baril.toml, so signoff/baril_retention_core.toml was not
reached. pytest passed 296 tests and the three planted faults were caught (868 s). The spec step of
signoff/baril.toml took 2,835 s and passed 19 of 21 rows. The two that failed:

- retention gave no value at slow and sf. The placed checkerboard runs stalled with "timestep too small" on
  FOOT_EN 0.85 us (slow) and 0.67 us (sf) in, at the hand-over to the follower, with the 20 ns step cap of
  the retention deck. typical, fast and fs held every bit (0.779, 2.258 and 1.194 uA).
- retention_mismatch (on signoff/pending): seed 1 stalled in the same way at 0.36 us, seeds 4 and 5 have no
  code, and seeds 2 and 3 held every bit (VVSS within 0.65 and 3.52 mV of code 13).

The other rows, all from the schematic: function_typical and function 0 errors; read_access 2.096 ns (slow,
-40 C); bitline_differential 247.5 mV (sf); sense_offset 7.82 mV; active_current 169.8 uA; vvss_accuracy
5.28 mV (typical, -40 C, 1.08 V); vvss_error_corners 5.60 mV (slow, 4.26 to 5.60 mV over the corners);
ladder_current 0.4005 uA; phase_margin 58.8 deg (sf; 60.7 typical, 62.1 slow, 59.6 fast, 60.6 fs); startup
3.88 us (slow); startup_overshoot 16.9 mV (slow); retention_current 2.258 uA at fast (stretch 1.5 uA
missed); model_leakage 5.25 %; the sequencer and flow rows as before.

Afterwards, scratch copies of the slow run folder, stopped at 1.5 us, ran past the hand-over with a 5 ns or
2 ns step cap and stalled at 0.90 us with method=trap. The retention deck's cap is now 5 ns. That change was
checked with ``signoff sim signoff/baril.toml retention --corner slow`` and ``--corner sf`` only (see below);
CI was not run again on it.

With the 5 ns cap, ``signoff sim signoff/baril.toml retention --corner slow -j 2`` and ``--corner sf -j 2``
(run side by side while CI was still running, 20 min 14 s and 19 min 44 s wall) met the retention row:
0 errors at both, 0.471 uA and VVSS within 3.8 mV of code 13 at slow, 0.589 uA and 0.28 mV at sf. The
mismatch samples of those runs stopped at once, because the seeds have codes at typical only. The typical,
fast and fs runs and the seeds were not run again with the 5 ns cap, and the run time of the retention bench
in CI with it was not measured.


Fifth pass
==========

Search deck step cap
--------------------

The search deck's 20 ns step cap was the cause of the whole-array flips of the fourth pass. Six of its
failing run decks (fs checkerboard at code 11 with gear and at code 15 with trap; slow inverse at codes 6,
12, 13 and 14 with gear) were run again by hand with ngspice in scratch folders, changing only the
``.tran`` cap and the method, and judged with the bench's own judge. With a 5 ns cap all six held every
cell with either method (81 to 84 s a run, six at once on the 8 cores). With an 8 ns cap all six held every
cell too (52 to 56 s a run, VVSS within 0.03 to 0.54 mV of its code). The deck now caps the step at 8 ns and
keeps trap. At 55 s a run a search is 32 runs, about 29 core-minutes a die, inside the 40 core-minute budget;
with the 5 ns cap it would be about 44. The VVSS errors of these runs (0.03 to 1.0 mV) are also well below
those of the 20 ns runs (3 to 5 mV), which were partly the integration's.

The sweep deck (benches/retention_sweep.py) is the search deck with probes, so it takes the same cap.

Follower extracted in the macro benches
---------------------------------------

With a copy of signoff/baril.toml that adds the follower's layout key, ``signoff sim ... stability --corner
C -j 1`` at the five corners and ``regulator`` at typical, sf and fs were run side by side (eight jobs on the
8 cores):

===========  ==========================================  =============================================
Corner       phase margin, extracted (schematic, CI)       regulator, extracted
===========  ==========================================  =============================================
typical      54.3 deg at code 9 (60.7)                     5.21 mV; vvss_accuracy 5.64 mV (-40 C, 1.08 V)
slow         55.9 deg at code 11 (62.1)                    5.65 mV (fourth pass)
fast         52.9 deg at code 15, no load (59.6)           4.58 mV (fourth pass)
sf           52.1 deg at code 10 (58.8)                    4.88 mV
fs           55.4 deg at code 7 (60.6)                     5.23 mV
===========  ==========================================  =============================================

Extraction costs 6 to 7 degrees of phase margin at every corner, from the 15 to 50 fF that every follower
net gains, and the worst corner keeps 2.1 degrees above the 50 degree limit. Every row these benches judge
is met, so signoff/baril.toml now simulates the follower from its extracted layout in every macro bench,
like the ladder and the footer. The trim digest reads the circuit sources, not the extracted netlist, so
the recorded codes would have stood, but every die was searched and checked again on the extracted follower
with the new search deck (below).

Regulator bench numerics
------------------------

The regulator deck now sets rshunt=1e12 like the startup deck. The crossing that had stalled, ``python3
tools/rc_crossing.py regulator --corner slow`` (ss, 1.08 V, -40 C, R and C at bcs), then finished with
4.01 mV (extracted follower); the same point with R and C at the MOS corner's own section gave 5.63 mV.

Search deck start, seed 4
-------------------------

The first search on this deck (all ten dies side by side, ten jobs on the 8 cores) stopped for the seeds:
seed 4 at code 9, inverse, stalled 0.33 ns in with "timestep too small" on the REG_EN buffer's inner node,
and the same deck stalled at the same instant when run again by hand. The run starts under uic with the
supplies already up, so every node without an initial condition starts at 0 V, and the buffer's inner node,
whose DC level is the supply, was the one left. With ``.ic`` lines that start both enable buffers' inner
nodes at their DC levels the same deck ran to the end and held every cell (57 s, VVSS within 2.6 mV). The
deck now carries those lines. The nominal dies had passed every code with both patterns on the deck without
them; that search was stopped and every die was searched again on the final deck, so every table in trim/
comes from one deck.

Retention current against code, trap and gear
---------------------------------------------

The first sweeps on the 8 ns deck, integrated with trap like the search, gave a footer branch of -18 nA at
typical and an array branch of 0.23 nA at code 13, against 0.31 nA and 1.58 nA before. The footer's VVSS pin
current alternated between +10 uA and -10 uA from one step to the next through the whole hold, the known
point-to-point ringing of the trapezoidal rule on a capacitive branch, and the window average kept what was
left of it. benches/retention_sweep.py now replaces trap by gear in the deck it takes from the search (a
test checks it, and that a deck without the method fails). ``signoff sim signoff/baril.toml retention_sweep
--corner C --at trim_code=0,...,15 -j 2`` and tools/retention_table.py (the two commands of make
retention_sweep), follower, ladder and footer extracted, side by side with the searches:

- fast (1.32 V, 125 C), 975 s wall: 3.36 uA at code 0, 3.01 uA at code 1, 2.79 uA at code 2, 2.25 uA at
  code 13 (array 0.62, follower and bias 0.87, ladder 0.67, footer 0.087, bitline path 0.045, selector
  0.020 uA), 2.21 uA at code 15. c_min stays 2.
- typical (1.2 V, 25 C), 1,000 s wall: 0.63 uA at code 0, 0.78 uA at code 13 (follower and bias 0.374,
  ladder 0.401, array 0.0016 uA). Every cell held at every code (the sweep holds the checkerboard only).
  This replaces the third pass's typical table.

Forced weak cell, fifth pass (R5)
---------------------------------

``python3 tools/forced_seed.py -j 2`` (make forced_seed without make all, on the extracted follower and the
final search deck, 1,968 s wall on the loaded machine) passed: only the forced cell XC6_9 failed, on the
inverse pattern, from code 9 to 15, exactly where its hold margin at 125 C reaches zero, and the search kept
code 6 against 13 for the nominal die. No column or array changed state in one step. The first half of R5's
case, a cell that passes the 2 us hold and fails a long one, stays unshown: the fourth pass found that a cell
survives 2 us only within about 10 uV of its fold, so no forced draw inside the ladder's range shows it at
the level of the macro, where VVSS itself moves by millivolts.

Search stalls on trap
---------------------

The final search (ten dies side by side, ten to sixteen jobs on the 8 cores with the sweeps and the
forced-seed search) finished every run of typical, fast, sf and fs, but three runs stalled with "timestep
too small" on the REG_EN buffer's inner node: the slow die at codes 13 and 14 (inverse) at 7.21075 us, just
after the wake, and seed 4 at code 3 (checkerboard) 0.32 ns in, so the initial conditions of that node were
not the whole cure. These are the points where gear stalled with the 20 ns cap in the fourth pass and trap
got through, so neither method is safe alone. The same decks run by hand with gear finished with every cell
held (VVSS within 0.22 and 4.7 mV). The search bench now runs a stalled deck again with gear (METHODS in
benches/retention_search.py; tests with a stand-in for ngspice cover the retry, a run that finishes first, a
stall with both and another failure). Its first attempt is the deck every other run used, so the runs that
had finished stand, and only the three points were run again through signoff with the new bench (``signoff
sim signoff/baril.toml trim_search --corner slow --at trim_code=13,14 --at pattern=1 ...`` and the same for
seed 4's code 3), each stalling with trap at the same instant as before and finishing with gear. Their run
folders replaced the failed ones in the search folders, and a scratch driver ran tools/trim_run.py's own
table, check and record steps on them, the search not repeated.

Whole-macro checks at seeds 4 and 5
-----------------------------------

The checks of seeds 4 and 5 stalled with every supply ramp again (2, 3 and 2.5 ns ramps 1.25 to 1.54 ns in,
0.1 and 0.3 ns ramps 0.86 to 1.03 ns in), "timestep too small" on the clock net or the clock buffer's inner
node. Scratch copies of both check decks with the 2 ns ramp, stopped at 30 ns, stalled at the same instants
with trap in place of gear, with itl4=100, and with gmin and abstol at 1e-11; with the clock buffer on a
supply of its own, steady from t = 0 and its nodes started at their DC levels, they stalled 1.07 and 1.36 ns
in. With reltol=1e-4 (the deck has 1e-3) or with trtol=1 (ngspice's default is 7) both decks ran the 30 ns
through. On the nominal typical deck those settings ran 1.7 and 1.5 times slower over the first 60 ns, so a
whole check would take about 40 minutes of one core, near the trim bench's 45-minute limit. Neither was made
a retry of the check in this pass, and seeds 4 and 5 keep no code.

make trim, fifth pass
---------------------

Every die was searched again on the final search deck with the follower, ladder and footer extracted:
``python3 tools/trim_run.py --corner C -j 1`` for the five nominal corners and ``--corner typical --samples
5 -j 5`` for the seeds, all six side by side, with the two sweeps and the forced-seed search on the same
8 cores for the first 40 minutes (10 to 16 jobs), so the wall times are long. A search run took about
100 s of wall time there, and 55 s on a machine running six such runs (29 core-minutes a die, inside the
40 core-minute budget).

- typical, fast, sf and fs: every code passed both patterns, VVSS within 3.5 mV of its code in every hold
  (fast, code 15), and the whole-macro check at code 15 held every bit. Each keeps code 13. Whole command
  4,829 to 4,949 s wall, of which the check took about 25 minutes.
- fs now keeps 13: the failure at code 11 of the fourth pass was the 20 ns cap's.
- slow: codes 13 and 14 (inverse) stalled with trap and were run again with gear (above); every code passed.
  Its check stalled with the 2 and 3 ns ramps and held every bit at code 15 with the 2.5 ns ramp, so slow
  keeps 13.
- The seeds: every code passed both patterns at every seed, VVSS within 12.1 mV of its code (the worst at
  code 1). Seed 4's code 3 (checkerboard) was run again with gear (above). The checks of seeds 1 and 3
  (2 ns ramp) and seed 2 (after stalls with the 2, 3 and 2.5 ns ramps, with the 0.1 ns ramp) held every bit
  at code 15, so each keeps 13. Seeds 4 and 5 stalled with every ramp (see above); the record step wrote
  trim/checks/typical_4.csv and typical_5.csv as disagreeing and refused both.

The slow die and the seeds were checked by the scratch driver on the search folders with the three points
replaced, niced below the running checks of the other dies (1,896 and 1,885 s wall).

CI run of the fifth pass
------------------------

``.ci/run`` on a clean clone of commit cb0fa4a (HOME empty, CI=true), started at 11:04, exited 0 after
3,903 s (65 minutes, against the 75-minute budget): pytest passed 305 tests, signoff/baril.toml ended
SIGNOFF OPEN (spec 20 of 21 rows in 3,067 s, the three planted faults caught in 817 s), and
signoff/baril_retention_core.toml ended SIGNOFF PASS (core_vvss_error 4.20 mV at fast, 0.72 mV typical,
0.60 mV slow). The open row is retention_mismatch: seeds 1, 2 and 3 held every bit (VVSS within 5.5, 1.7
and 1.2 mV of code 13) and seeds 4 and 5 have no code. With the follower extracted in every macro bench:
retention held every bit at all five corners (0.78 uA typical, 0.54 slow, 2.254 fast, 0.60 sf, 1.19 fs;
VVSS within 3.9 mV), phase_margin 52.1 degrees (sf), startup 2.88 us and startup_overshoot 3.94 mV (slow),
vvss_error_corners 5.63 mV (slow), vvss_accuracy 5.62 mV (typical, -40 C, 1.08 V), and the other rows as
in the README. The spec step took 232 s longer than in the fourth pass's run, mostly in the retention runs
with the 5 ns step cap.
