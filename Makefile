SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS := bandgap_core bandgap_amp bandgap_startup vbe_buffer mode_drivers
NETLISTS := $(LEAF_CELLS:%=build/cells/%.spice) build/cells/mode_decoder.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))) build/layout/mode_decoder.gds
FLOW_GDS := build/flow/results/sky130hd/mode_decoder/base/6_final.gds
BLOCK_CONFIGS := $(filter-out signoff/bandgap.toml signoff/bandgap.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
BENCH ?= function
CORNER ?= tt
FLOW_NETLIST := build/flow/mode_decoder_final.v
BUDGET_RUN := build/signoff/mismatch_budget.sim.mismatch_budget/spec/mismatch_budget/tt
MISMATCH_VALUES := build/signoff/bandgap.sim.mismatch/spec/values.csv
CROSSING_CORNERS := ff_low_hot,ss_high_cold,ff_high_cold,ss_low_hot,sf_low_cold,fs_low_cold,sf_high_cold
CROSSING_BENCHES := function loop psrr drift vg_leakage line startup peak release testpad buffer_loop modes iddq
CROSSING_LOG := build/crossings/crossings.log
# make crossings CROSSING_FLAGS=--schematic simulates every block from its schematic instead
CROSSING_FLAGS ?=
# mismatch is drawn where the release sits nearest its upper limit and the power-up peak is
# highest, and where the amplifier's input device is nearest triode
CROSSING_MISMATCH := ss_high_cold:release,peak,psrr sf_low_cold:peak,psrr

.PHONY: all netlists flow model layout layout-png datasheet-plots test unit signoff signoff-core sim crossings drift-tc mismatch-budget mismatch-long noise-budget clean

all: netlists layout

netlists: $(NETLISTS) build/cells/bandgap_macro.spice

# xschem exits 0 on some failures, so the netlist's presence is checked
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the macro's schematic for LVS: every leaf block and the top level in one file, without the loads
# that stand for the drawn straps in the decks
build/cells/bandgap_macro.spice: $(NETLISTS) cells/bandgap_top.spice
	{ cat $(NETLISTS); sed -e '/^xroutes /d' -e '/^.subckt bandgap_routes /,/^.ends bandgap_routes/d' cells/bandgap_top.spice; } > $@

# the decoder is simulated as placed and routed, tap and fill cells included
flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/mode_decoder.sv rtl/mode_decoder.ys flow/run.sh flow/mode_decoder/config.mk flow/mode_decoder/constraint.sdc flow/mode_decoder/pdn.tcl
	flow/run.sh

# the routed decoder's layout, its pins drawn on their metal
build/layout/mode_decoder.gds: $(FLOW_NETLIST) scripts/decoder_gds.py
	@mkdir -p build/layout
	$(PYTHON_EXE) scripts/decoder_gds.py $(FLOW_GDS) $@

build/cells/mode_decoder.spice: $(FLOW_NETLIST) scripts/decoder_spice.py
	@mkdir -p build/cells
	python3 scripts/decoder_spice.py $< $@

# magic exits 0 when a script fails, so the GDS's presence is checked
layout: $(LAYOUTS) build/layout/bandgap_top.lef

# each block is drawn in a folder of its own, so that its generated cells stay apart from others'
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$*
	rm -f $@ build/layout/$*/*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > ../$*.log 2>&1 < /dev/null
	@grep '^$* layout:' build/layout/$*.log || true
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*.log; echo "magic wrote no GDS for $<"; exit 1; }
	cp build/layout/$*/$*.gds $@

# the top level reads every block's GDS; Magic writes its LEF abstract beside the GDS
build/layout/bandgap_top.gds: $(filter-out build/layout/bandgap_top.gds,$(LAYOUTS))

build/layout/bandgap_top.lef: build/layout/bandgap_top.gds
	@test -s build/layout/bandgap_top/bandgap_top.lef || { echo "magic wrote no LEF for bandgap_top"; exit 1; }
	cp build/layout/bandgap_top/bandgap_top.lef $@

# the model bench compiles its own copy; this one is for decks outside signoff
model: build/model/bandgap.osdi

build/model/bandgap.osdi: model/bandgap.va
	@mkdir -p build/model
	openvaf $< -o $@

# one picture of each drawn block
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
layout-png: $(DRAWN:%=build/layout/%.gds)
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png --width 800 || exit 1; \
	done

# the curves come from the run folders that the last signoff run left
datasheet-plots:
	python3 scripts/datasheet_plots.py build/signoff/bandgap/spec doc/datasheet

unit:
	python3 -m pytest -q tests

# every configuration runs at once, so that the drawn blocks' short runs fill the cores that the
# macro's run leaves idle; each log is printed whole once all have ended, the macro's last
SIGNOFF_CONFIGS := $(BLOCK_CONFIGS) signoff/bandgap.toml
signoff: netlists layout
	@mkdir -p build/logs
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=""; set -- $(SIGNOFF_CONFIGS); \
	for pid in $$pids; do wait $$pid || failed="$$failed $$1"; shift; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "$$ signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

signoff-core: netlists layout
	signoff run signoff/bandgap_core.toml

test: unit signoff

sim: netlists layout
	signoff sim signoff/bandgap.toml $(BENCH) --corner $(CORNER)

# every run is made even after a failed one, and the target fails if any did
crossings: netlists layout
	@mkdir -p build/crossings
	@: > $(CROSSING_LOG)
	@failed=0; \
	echo "$$ signoff sim crossings/bandgap.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 $(CROSSING_FLAGS)" | tee -a $(CROSSING_LOG); \
	signoff sim crossings/bandgap.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 $(CROSSING_FLAGS) 2>&1 | tee -a $(CROSSING_LOG); \
	test $${PIPESTATUS[0]} -eq 0 || failed=1; \
	for run in $(CROSSING_MISMATCH); do \
	  corner=$${run%%:*}; benches=$$(echo $${run#*:} | tr , ' '); \
	  echo "$$ signoff sim crossings/bandgap.toml $$benches --corner $$corner --samples 30 $(CROSSING_FLAGS)" | tee -a $(CROSSING_LOG); \
	  signoff sim crossings/bandgap.toml $$benches --corner $$corner --samples 30 $(CROSSING_FLAGS) 2>&1 | tee -a $(CROSSING_LOG); \
	  test $${PIPESTATUS[0]} -eq 0 || failed=1; \
	done; \
	echo "log in $(CROSSING_LOG)"; \
	exit $$failed

drift-tc: netlists layout
	python3 scripts/drift_tc.py $(CORNER)

# both run outside CI; the budget offsets one device at a time by its own one-sigma mismatch
mismatch-budget: netlists layout
	signoff sim benches/mismatch_budget.toml mismatch_budget --corner tt --schematic
	signoff sim signoff/bandgap.toml mismatch --corner tt
	python3 -m measure budget-table $(BUDGET_RUN)/budget.txt --sampled $(MISMATCH_VALUES)

mismatch-long: netlists layout
	signoff sim signoff/bandgap.toml mismatch --corner tt --samples 300
	python3 -m measure spread $(MISMATCH_VALUES)

# outside CI; the bench's run folder is simulated again with each device's noise printed
noise-budget: netlists layout
	signoff sim signoff/bandgap.toml noise --corner $(CORNER)
	python3 scripts/noise_budget.py build/signoff/bandgap.sim.noise/spec/noise/$(CORNER)

clean:
	rm -rf build
