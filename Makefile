# Nemtrak build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem_home)
CORNERS := tt ss_hot ff_cold
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
ABOVE := $(basename $(notdir $(wildcard spice/*.spice)))

.PHONY: all netlist models sim test lock check clean

all: netlist models

netlist: $(LEAVES:%=build/%.spice) $(ABOVE:%=build/%.spice)

models: $(CORNERS:%=build/models/%.spice)

# Leaf cells from xschem, then the wire-load pass
build/%.spice: cells/%.sch nemtrak/wireload.py
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	$(PYTHON) -m nemtrak.wireload build/xschem/$*.spice > $@

# SPICE levels above the leaves
build/%.spice: spice/%.spice nemtrak/wireload.py
	@mkdir -p build
	$(PYTHON) -m nemtrak.wireload --level top $< > $@

build/models/%.spice: nemtrak/corners.py
	@mkdir -p build/models
	$(PYTHON) -m nemtrak.corners $* > $@

# One design bench at one corner: make sim DECK=benches/blocks/cp.sp CORNER=tt
sim: netlist build/models/$(CORNER).spice
	scripts/sim $(DECK) $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
