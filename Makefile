# JACMOD build and benches

SHELL := /bin/bash
PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

CONFIG := signoff/jacmod.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota1 ota2 comparator input_unit branch2 phase_gen decision_logic bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists modulator test signoff clean

all: netlists

netlists: $(NETLISTS)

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
	python3 -m pytest -q python tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
