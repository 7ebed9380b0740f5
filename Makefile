# BARIL build, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typical
SAMPLES ?=
JOBS ?= $(shell nproc)

GATES := build/sequencer/baril_sequencer_gates.spice

.PHONY: all generated sequencer flow layout test pytest signoff tables trim hold_margin offset300 retention_sweep forced_seed crossings phase_margin_extremes array_fault clean FORCE

all: generated sequencer layout

# Committed files that scripts type out
generated:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/stimulus.py

sequencer: $(GATES)

build/sequencer/baril_sequencer.v: rtl/baril_sequencer.sv tools/synth_sequencer.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c tools/synth_sequencer.tcl

$(GATES): build/sequencer/baril_sequencer.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< $@

# Retention core GDS (footer, ladder, follower), drawn by a script into build/layout/
layout:
	$(PYTHON) layout/baril_retention_core.py

# Sequencer through the stock OpenROAD flow into build/flow, with its slack and routing figures
flow:
	$(PYTHON) flow/run_flow.py

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/; only the last line's SIGNOFF PASS is a sign-off
signoff: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; $(SIGNOFF) run $$config -j $(JOBS); \
	done

tables:
	$(PYTHON) tools/tables.py -j 2

# Trim search at one corner (SAMPLES=N for mismatch seeds 1 to N), checked on the whole macro and
# recorded in trim/codes.csv
trim: all
	$(PYTHON) tools/trim_run.py --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES)) -j $(JOBS)

# One cell's hold margin against VVSS, nominal and five seeds, hot and cold, into tools/hold_margin.csv
hold_margin:
	$(PYTHON) tools/hold_margin.py -j $(JOBS)

# Design review R5: the trim search at typical, 1.08 V and 125 C on a patched copy with one forced weak cell
# must keep a code below 13. It costs a full search (about 9 minutes on two cores), so CI does not run it.
forced_seed:
	$(PYTHON) tools/forced_seed.py -j $(JOBS)

# Sense-amplifier offset sigma over 300 mismatch seeds at typical, kept in tables/sense_offset_300.csv
offset300: all
	$(SIGNOFF) sim signoff/baril.toml sense_offset --corner typical --samples 300 -j $(JOBS) --out build/sim/offset300
	{ echo '# written by make offset300 from signoff sim, sense_offset over 300 seeds at typical'; \
	  cat build/sim/offset300/spec/values.csv; } > tables/sense_offset_300.csv

# Retention current and its branches against trim code at one corner's own supply and temperature, VDD off in
# the hold, into tables/retention_code_CORNER.csv; at fast it sets c_min, below which make trim rejects a die
retention_sweep: all
	$(SIGNOFF) sim signoff/baril.toml retention_sweep --corner $(CORNER) --at trim_code=$(shell seq -s, 0 15) \
	  -j $(JOBS) --out build/sim/sweep_$(CORNER)
	$(PYTHON) tools/retention_table.py --corner $(CORNER) --run build/sim/sweep_$(CORNER)/spec

# The planted array fault, typed out again with the digests of its patched sources; run it after make trim
# or any change under spice/, or the fault no longer applies
array_fault: all
	$(PYTHON) tools/array_fault.py -j $(JOBS)

# Regulator and startup at the corners of crossings/baril_crossings.toml, which CI does not run, each
# corner given as name:vdd:temp with the supply and temperature of its [[corner]] entry
CROSSINGS := fast_wcs_cold:1.08:-40 fast_wcs_hot:1.32:125 slow_bcs_hot:1.32:125 slow_bcs_cold:1.08:-40 \
	fast_low_supply:1.08:125 slow_high_supply:1.32:-40
crossing_point = $(subst :, ,$(filter $(1):%,$(CROSSINGS)))
CROSSING_LOGS := $(foreach bench,regulator startup,$(foreach crossing,$(CROSSINGS),\
	build/crossings/$(bench)_$(firstword $(subst :, ,$(crossing))).log))

crossings: all
	@rm -rf build/crossings; status=0; $(MAKE) --no-print-directory -k -j $(JOBS) $(CROSSING_LOGS) || status=1; \
	grep -h "^row \(vvss_error_corners\|startup\|startup_overshoot\)," $(CROSSING_LOGS); exit $$status

# One run per bench and corner. --at gives the corner's own supply and temperature, because otherwise the
# vvss_accuracy row's nine-point sweep runs at every corner. --corner moves every row of the bench to that
# corner, so ladder_current (specified at typical) is printed there too, and only the rows listed below
# decide.
define crossing_run
	@mkdir -p build/crossings; start=$$(date +%s); \
	$(SIGNOFF) sim crossings/baril_crossings.toml $(1) --corner $(2) --at vdd=$(word 2,$(call crossing_point,$(2))) \
	  --at temp=$(word 3,$(call crossing_point,$(2))) -j 1 --out build/crossings/$(1)_$(2) > $@ 2>&1; \
	echo "$(1) at $(2): $$(( $$(date +%s) - start )) s" | tee -a $@
	@for row in $(3); do grep -q "^row $$row, met" $@ || { echo "$(1) at $(2): $$row not met, see $@"; exit 1; }; done
endef

build/crossings/regulator_%.log: FORCE
	$(call crossing_run,regulator,$*,vvss_error_corners)

build/crossings/startup_%.log: FORCE
	$(call crossing_run,startup,$*,startup startup_overshoot)

# Stability at typical, slow and fast devices, each at both supply ends and both temperature ends. Twelve
# runs of 12 to 20 minutes each. --corner and --at put phase_margin on the same twelve points, so both rows
# are printed there.
phase_margin_extremes: all
	@rm -rf build/crossings/stability; mkdir -p build/crossings; \
	$(SIGNOFF) sim crossings/baril_crossings.toml stability --corner typical,slow,fast --at vdd=1.08,1.32 \
	  --at temp=-40,125 -j $(JOBS) --out build/crossings/stability > build/crossings/stability.log 2>&1; \
	status=$$?; grep -h "^row phase_margin" build/crossings/stability.log; \
	grep -q "^row phase_margin_extremes, met" build/crossings/stability.log || status=1; exit $$status

FORCE:

clean:
	rm -rf build
