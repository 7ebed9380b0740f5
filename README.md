# BARIL

BARIL is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2, built for the tightly coupled
scratchpad of a processor core. Its main figure is retention-mode leakage at 125 C. In retention the
sources of every bitcell pull-down, which meet on a virtual ground rail (VVSS), are lifted to 40 mV times a
4-bit trim code. A complementary-input class-AB follower holds VVSS there, referenced to an rhigh ladder fed
with 0.60 V. The code is found on each die by a production search and sits three codes below the first code
at which the die loses data, so the array leaks about as little as its cells allow. In active mode an
sg13_lv footer ties VVSS to ground.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, sized from gm/ID and delay
tables that scripts in tools/ make in ngspice. The access and retention sequencer is SystemVerilog,
synthesised to the kit's standard cells for the transistor-level runs.

## Block diagram

```
 CLK CEN WEN A[3:0]      D[15:0]                Q[15:0]
   |   |   |   |            |                      ^
 +-v---v---v---v----+   +---v----------------------+----+
 | control          |-->| 16 columns: precharge, write   |
 | (flip-flops,     |   | driver, StrongARM, Q latch     |
 |  pulse, delay)   |   +--------------------------------+
 +--------+---------+   | 16 x 16 6T array               |
          |             |  VDDARRAY ... VVSS             |
 +--------v---------+   |                                |
 | decoder, WL      |-->|                                |
 | drivers (VDD)    |   +---------------+----------------+
 +------------------+                   | VVSS
                                        |
 VLADDER --> rhigh ladder --VREF--> class-AB follower <-- REG_EN
 TRIM[3:0] -> 16:1 mux                  |
                              footer <--+-- FOOT_EN
                                        |
                                       VSS
 sequencer (SystemVerilog, own supply): req, we, ret_req -> CEN, WEN, FOOT_EN, REG_EN, ready, retained
```

## Results

All figures come from schematic simulation, in one run of `.ci/run` (`signoff run signoff/baril.toml`) on a
clean clone of commit 273d3a8 on the 8-core machine, 48 minutes in all. Nothing is drawn or extracted yet, so no
figure is from an extracted layout. doc/design_notes.rst gives the single-bench runs behind each figure. A row
whose status is open stands on signoff/pending with its reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | typical (access bench) | met |
| function | 0 errors | 0 | typical, slow, fast, sf, fs | met |
| read_access | at most 4 ns | 2.10 ns | slow, -40 C (2.08 ns at 125 C) | met |
| read_access_stretch | at most 3 ns | 2.10 ns | slow, -40 C | met (stretch) |
| bitline_differential | at least 90 mV | 248 mV | sf | met |
| sense_offset | sigma at most 12 mV | 7.82 mV | typical, 30 seeds (9.73 mV over 300 seeds, make offset300) | met |
| active_current | at most 180 uA | 169.8 uA | typical | met |
| vvss_accuracy | at most 15 mV | 9.24 mV | typical, 125 C, 1.08 V (nine supply and temperature points) | met |
| vvss_error_corners (project row) | at most 15 mV | 11.01 mV | slow (10.17 mV fast) | met |
| ladder_current (project row) | 0.36 to 0.44 uA | 0.4005 uA | typical | met |
| phase_margin | at least 50 degrees | -1000 (no valid figure) | slow, where the deck loses the cells (57.5 degrees at sf, 62.2 fs, 63.0 typical, 64.8 fast) | open |
| startup | at most 5 us | 4.29 us | slow (0.61 us fast) | met |
| startup_overshoot (project row) | at most 40 mV | 39.4 mV | sf, code 0 (37.8 mV fast) | met |
| retention | 0 errors | 0 at typical and fast | code 13; slow, sf and fs have no code yet | open |
| retention_mismatch | 0 errors | no code yet | five typical seeds | open |
| retention_current | at most 3 uA | 2.03 uA | fast, 1.32 V, 125 C, code 13 (array 0.62, bitline path 0.04, follower and bias 0.64, ladder 0.67, selector 0.02, footer 0.09 uA) | met on the schematic |
| model_leakage | at most 25 % | no model yet | | open |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknowns | Icarus | met |
| flow_setup, flow_hold, flow_routing | slack 0 ns, 0 violations | no flow yet | | open |

The trim search gives code 13 at typical and fast, because no cell fails at any code of the ladder. One
cell's hold margin at 1.08 V and 125 C is still 180 mV at code 15 (make hold_margin, tools/hold_margin.csv),
so the failure point lies above the ladder's range. The stretch goal for retention current (1.5 uA) is missed
at 2.03 uA.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | access clock, an access starts on its rising edge |
| CEN | input | chip enable, active low, sampled at the rising CLK edge with WEN, A and D |
| WEN | input | write enable, active low |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| FOOT_EN | input | footer on (active mode) |
| REG_EN | input | retention regulator on |
| TRIM[3:0] | input | retention level, VVSS = 40 mV x code |
| VDD | supply | control, decoder, word-line drivers, sense amplifiers and Q drivers |
| VDDARRAY | supply | bitcells, precharge, regulator and its bias, ladder selector |
| VLADDER | supply | 0.60 V ladder feed |
| VSS | ground | common ground and substrate |

FOOT_EN and REG_EN must never be low together. Retention is entered with REG_EN high first and FOOT_EN
lowered 16 cycles later, and left by lowering REG_EN and raising FOOT_EN at one edge. rtl/baril_sequencer.sv
does both.

## Building and testing

The test command is `make test`. It builds everything from source (the sequencer's gate netlist is
synthesised with Yosys), runs pytest and then `signoff run` on every configuration in signoff/.
`.ci/run` installs what the tests use and calls it.

The project needs these tools of the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending. |
| ngspice 45 | every circuit bench, with the kit's PSP models through OSDI |
| Yosys (read_slang built in) | synthesis of the sequencer to sg13g2_stdcell |
| Icarus Verilog | the sequencer's self-checking testbench |
| IHP SG13G2 kit under $PDK_ROOT | device models and standard cells |
| Python 3.11 with numpy, scipy, matplotlib, pytest, gdstk | tables, generators, measures and tests (requirements.txt) |

Other targets: `make tables` writes the sizing tables under tables/, `make generated` types out the
regular netlists and the access stimulus again, `make trim CORNER=typical` (add `SAMPLES=5` for the mismatch
seeds) runs the retention search at one corner, checks its answer on the whole macro and records the code in
trim/codes.csv, `make hold_margin` sweeps one cell's hold margin against VVSS, and `make offset300` runs the
sense-amplifier offset over 300 seeds.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; baril_array.spice, baril_ladder.spice and baril_macro.spice are typed out by scripts in tools/ |
| benches/ | ngspice decks, the access, retention and search command benches and the waveform measures |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| tools/ | sizing tables, netlist generators, the gate-netlist converter and the trim search |
| tables/ | gm/ID, off-current and FO4 tables at the five corners, written by tools/tables.py |
| trim/ | codes.csv, each die's search table (tables/) and whole-macro check (checks/), written by make trim |
| signoff/ | baril.toml, the locked baril.limits.toml and the pending list |
| tests/ | pytest; tests/cases/ holds our own inputs, tests/faults/ the planted faults |
| doc/ | design review table and design notes |

## Not done

These parts are not built yet, and each stands on signoff/pending so that CI prints it:

- Trim codes at slow, sf and fs and for the five typical mismatch seeds. trim/codes.csv holds typical and
  fast. A die takes about 27 minutes of `make trim` on three cores (the search is 32 runs of about 31 s, the
  whole-macro check about 20 minutes of one core).
- A stability operating point that keeps every cell at the slow corner, so phase_margin is still open.
- The leakage and read-error model, with its command bench and the row model_leakage.
- The sequencer's pass through the stock OpenROAD flow, with the rows flow_setup, flow_hold and flow_routing.
- The drawn retention core (gdstk script, DRC, LVS and the extracted runs) and its own configuration.
- The datasheet.
- The planted faults in the model, the layout and the logic. One planted circuit fault exists
  (tests/faults/crossed_write_bitlines.patch).

The specification also asks for two of the kit's rules (LU.b, and the spacing beside wide metal) to be
measured by a script of our own. signoff's DRC runs the kit's KLayout deck, which measures both, and the
project writes no second copy of a check that signoff makes, so no such script exists. Nothing is drawn yet
in any case.
