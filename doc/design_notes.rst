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
