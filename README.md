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
 V0.401 uA --> rhigh ladder --VREF--> class-AB follower <-- REG_EN
 TRIM[3:0] -> 16:1 mux                  |
                              footer <--+-- FOOT_EN
                                        |
                                       VSS
 sequencer (SystemVerilog, own supply): req, we, ret_req -> CEN, WEN, FOOT_EN, REG_EN, ready, retained
```

## Results

All figures come from schematic simulation, in one run of `signoff run signoff/baril.toml` from `.ci/run`
on a clean clone of commit 4ef7b02 (the 8-core CI machine). Nothing is drawn or extracted yet. A row whose
status is open stands on signoff/pending with its reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 | typical | met |
| function | 0 errors | 0 | every corner | met |
| read_access | at most 4 ns | 2.08 ns | slow, -40 C (2.00 ns at 125 C) | met |
| read_access_stretch | at most 3 ns | 2.08 ns | slow, -40 C | met (stretch) |
| bitline_differential | at least 90 mV | 203 mV | sf | met |
| sense_offset | sigma at most 12 mV | 6.46 mV | typical, 30 seeds | met |
| active_current | at most 180 uA | 195.5 uA | typical | open |
| vvss_accuracy | at most 15 mV | 10.7 mV | typical, 125 C, 1.32 V (range 1.08 to 1.32 V, -40 to 125 C) | met |
| ladder_current | 0.36 to 0.44 uA | 0.401 uA | typical | 0.401 uA_STATUS |
| phase_margin | at least 50 degrees | no valid figure | every corner | open |
| startup | at most 5 us | 7.08 us | fast (2.35 us typical, 4.09 us fs) | open |
| startup_overshoot | at most 40 mV | 12.0 mV | typical (5.6 mV fast, 6.3 mV fs) | open, slow and sf not measured |
| retention, retention_mismatch, retention_current | 0 errors, 3 uA | no trim code yet | | open |
| model_leakage | at most 25 % | no model yet | | open |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknowns | Icarus | 0 failures, 0 unknowns_STATUS |
| flow_setup, flow_hold, flow_routing | slack 0 ns, 0 violations | no flow yet | | open |

The stretch goal for retention current (1.5 uA) waits for the trim codes like its binding row.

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
| V0.401 uA | supply | 0.60 V ladder feed |
| VSS | ground | common ground and substrate |

FOOT_EN and REG_EN must never be low together. Retention is entered with REG_EN high first and FOOT_EN
lowered 64 cycles later, and left by lowering REG_EN and raising FOOT_EN at one edge. rtl/baril_sequencer.sv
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
regular netlists and the access stimulus again, and `make trim CORNER=typical` runs the retention trim search
and records its code in trim/codes.csv.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; baril_array.spice, baril_ladder.spice and baril_macro.spice are typed out by scripts in tools/ |
| benches/ | ngspice decks, the retention command bench and the waveform measures |
| rtl/, tb/ | the sequencer and its Icarus testbench |
| tools/ | sizing tables, netlist generators, the gate-netlist converter and the trim search |
| tables/ | gm/ID, off-current and FO4 tables at the five corners, written by tools/tables.py |
| trim/ | trim/codes.csv and the search's pass/fail tables, written by make trim |
| signoff/ | baril.toml, the locked baril.limits.toml and the pending list |
| tests/ | pytest; tests/cases/ holds our own inputs, tests/faults/ the planted faults |
| doc/ | design review table and design notes |

## Not done

These parts are not built yet, and each stands on signoff/pending so that CI prints it:

- Trim codes. The retention rows need a searched code for every corner and for five typical mismatch seeds,
  and trim/codes.csv holds none yet. One retention run of the whole macro takes about 43 minutes of one core,
  and a search takes 16 of them for each die, so the search must get cheaper first (see doc/design_notes.rst).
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
