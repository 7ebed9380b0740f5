# BARIL build, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typical
SEED ?=
JOBS ?= $(shell nproc)

GATES := build/sequencer/baril_sequencer_gates.spice

.PHONY: all generated sequencer test pytest signoff tables trim clean

all: generated sequencer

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

# Trim search at one corner and seed, recorded in trim/codes.csv
trim: all
	$(PYTHON) tools/trim_run.py --corner $(CORNER) $(if $(SEED),--seed $(SEED)) -j $(JOBS)

clean:
	rm -rf build
