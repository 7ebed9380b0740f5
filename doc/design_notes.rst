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
