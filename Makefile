# Nemtrak build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR := $(abspath build/matplotlib)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem_home)
CORNERS := tt ss_hot ff_cold
CROSSINGS := ss_cold ff_hot_low ss_lowrc ff_highrc
JOBS ?= $(shell nproc)
CORNER ?= tt

RTL := rtl/nemtrak_pkg.sv $(sort $(filter-out rtl/nemtrak_pkg.sv,$(wildcard rtl/*.sv)))

SYNTH := read_verilog -sv $(RTL); synth -flatten -top nemtrak_ctrl; check -assert; \
  select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$sr; tee -q -o build/logic/stat.txt stat

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
ABOVE := $(basename $(notdir $(wildcard spice/*.spice)))
SCHEMATIC_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
KIT := build/kit/cells.spice

.PHONY: all netlist models sim crossings test logic logicbench signoff lock phase-noise check clean

all: netlist models

# Python environment for benches, model and tests
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlist: $(LEAVES:%=build/%.spice) $(ABOVE:%=build/%.spice)

models: $(CORNERS:%=build/models/%.spice)

# Leaf cells from xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<

# Kit cells used by the leaves and benches, extracted from the kit's layouts
$(KIT): $(SCHEMATIC_NETLISTS) nemtrak/kit_cells.py $(wildcard benches/*.sp benches/blocks/*.sp nemtrak/*.py) $(VENV)/installed
	$(PYTHON) -m nemtrak.kit_cells --out build/kit $(SCHEMATIC_NETLISTS) $(wildcard benches/*.sp benches/blocks/*.sp nemtrak/*.py)

# Wire-load pass, then the extracted kit cells that the leaf uses
build/%.spice: build/xschem/%.spice $(KIT) nemtrak/wireload.py
	$(PYTHON) -m nemtrak.wireload --kit build/kit $< > $@

# SPICE levels above the leaves
build/%.spice: spice/%.spice nemtrak/wireload.py $(VENV)/installed
	@mkdir -p build
	$(PYTHON) -m nemtrak.wireload --level top $< > $@

build/models/%.spice: nemtrak/corners.py $(KIT) $(VENV)/installed
	@mkdir -p build/models
	$(PYTHON) -m nemtrak.corners $* > $@

# One design bench at one corner: make sim DECK=benches/blocks/cp.sp CORNER=tt
sim: netlist build/models/$(CORNER).spice
	scripts/sim $(DECK) $(CORNER)

# Every design bench once at each crossing of the ranges, outside sign-off
# Give JOBS to share the machine, nproc otherwise
crossings: netlist $(CROSSINGS:%=build/models/%.spice)
	rm -rf build/crossings
	$(PYTHON) -m nemtrak.crossings --jobs $(JOBS) --out build/crossings

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# Controller RTL: lint, synthesis that fails on a latch, and the reset test in Icarus
logic: $(VENV)/installed
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module nemtrak_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p '$(SYNTH)'
	@awk '/ cells$$/ {print "logic_cells = " $$1; found = 1} END {exit !found}' build/logic/stat.txt
	$(PYTHON) -m nemtrak.logic_reset > build/logic/reset.txt || { cat build/logic/reset.txt; exit 1; }
	@cat build/logic/reset.txt
	@grep -q '^reset_unknowns = 0$$' build/logic/reset.txt

# Controller RTL against the loop plant, cocotb on Icarus (prints failures = N)
logicbench: $(VENV)/installed
	$(PYTHON) -m nemtrak.logic_bench

# Every configuration in signoff/, whole and at once, then the open items
signoff: netlist
	@status=0; pids=""; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# Transistor loop at the typical corner and its lock transient
# The plot is drawn whether or not the rows are met
lock: netlist
	-signoff sim signoff/nemtrak.toml loop --corner tt
	$(PYTHON) -m nemtrak.plot_lock build/signoff/nemtrak.sim.loop/spec/loop/tt --kind schematic \
	  --output doc/plots/lock.png

# Model bench at the typical corner and its phase noise by source, an estimate from .noise and
# the ISF
phase-noise: netlist
	-signoff sim signoff/nemtrak.toml model --corner tt
	$(PYTHON) -m nemtrak.plot_phase_noise build/signoff/nemtrak.sim.model/spec/model/tt/jitter/phase_noise.json \
	  --output doc/plots/phase_noise.png

clean:
	rm -rf build
