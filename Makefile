# JACMOD build and benches

SHELL := /bin/bash
PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

CONFIG := signoff/jacmod.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota1 ota2 comparator input_unit branch2 phase_gen decision_logic bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RUNS := build/signoff

.PHONY: all netlists schematics modulator test signoff comparator-sweep switch-ron clean

all: netlists

netlists: $(NETLISTS)

# the schematics are committed; this writes them again from their scripts
schematics:
	cd cells && for cell in $(CELLS); do python3 $$cell.py || exit 1; done

# xschem exits 1 with no netlist where HOME has no .xschem, and drops lines
# when many start at once unless undo stays in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "netlist $@ is cut off"; exit 1; }

modulator: netlists
	signoff sim $(CONFIG) modulator --corner typ

test: netlists
	python3 -m pytest

signoff: netlists
	signoff run $(CONFIG)

comparator-sweep: netlists
	signoff sim $(CONFIG) comparator_sweep --corner typ
	python3 python/jacmod/comparator_sweep.py \
	  $(RUNS)/jacmod.sim.comparator_sweep/spec/comparator_sweep/typ/run.log \
	  --output doc/comparator_sweep.png

switch-ron: netlists
	signoff sim $(CONFIG) switch_ron --corner slow_cold
	PYTHONPATH=python python3 -m jacmod.switch_ron \
	  $(RUNS)/jacmod.sim.switch_ron/spec/switch_ron/slow_cold/switch_ron.dat \
	  --output doc/switch_ron.png

clean:
	rm -rf build
