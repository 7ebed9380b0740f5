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
