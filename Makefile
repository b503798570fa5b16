SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS := bandgap_core bandgap_amp bandgap_startup vbe_buffer mode_drivers
NETLISTS := $(LEAF_CELLS:%=build/cells/%.spice) build/cells/mode_decoder.spice
BENCH ?= function
CORNER ?= tt
BUDGET_RUN := build/signoff/mismatch_budget.sim.mismatch_budget/spec/mismatch_budget/tt
MISMATCH_VALUES := build/signoff/bandgap.sim.mismatch/spec/values.csv
CROSSING_CORNERS := ff_low_hot ss_high_cold ff_high_cold ss_low_hot sf_low_cold fs_low_cold
CROSSING_BENCHES := function loop psrr drift line startup release testpad buffer_loop modes iddq
CROSSING_LOG := build/crossings/crossings.log

.PHONY: all netlists schematics test unit signoff sim crossings drift-tc mismatch-budget mismatch-long clean

all: netlists

netlists: $(NETLISTS)

# the committed schematics are typed out from their device tables
schematics:
	for table in cells/*.devices; do python3 scripts/schematic.py $$table; done

# xschem exits 0 on some failures, so the netlist's presence is checked
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/mode_decoder/mode_decoder_mapped.json: rtl/mode_decoder.sv rtl/mode_decoder.ys
	TMPDIR=/tmp yosys -q -s rtl/mode_decoder.ys

build/cells/mode_decoder.spice: build/mode_decoder/mode_decoder_mapped.json scripts/decoder_spice.py
	@mkdir -p build/cells
	python3 scripts/decoder_spice.py $< $@

unit:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/bandgap.toml

test: unit signoff

sim: netlists
	signoff sim signoff/bandgap.toml $(BENCH) --corner $(CORNER)

# every run is made even after a failed one, and the target fails if any did
crossings: netlists
	@mkdir -p build/crossings
	@: > $(CROSSING_LOG)
	@failed=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "$$ signoff sim crossings/bandgap.toml $$bench --corner $$corner" | tee -a $(CROSSING_LOG); \
	    signoff sim crossings/bandgap.toml $$bench --corner $$corner 2>&1 | tee -a $(CROSSING_LOG); \
	    test $${PIPESTATUS[0]} -eq 0 || failed=1; \
	  done; \
	done; \
	echo "log in $(CROSSING_LOG)"; \
	exit $$failed

drift-tc: netlists
	python3 scripts/drift_tc.py $(CORNER)

# both run outside CI; the budget offsets one device at a time by its own one-sigma mismatch
mismatch-budget: netlists
	signoff sim benches/mismatch_budget.toml mismatch_budget --corner tt --schematic
	signoff sim signoff/bandgap.toml mismatch --corner tt
	python3 -m measure budget-table $(BUDGET_RUN)/budget.txt --sampled $(MISMATCH_VALUES)

mismatch-long: netlists
	signoff sim signoff/bandgap.toml mismatch --corner tt --samples 300
	python3 -m measure spread $(MISMATCH_VALUES)

clean:
	rm -rf build
