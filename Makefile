# JACMOD build and benches

SHELL := /bin/bash
PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

CONFIG := signoff/jacmod.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ota1 ota2 comparator input_unit branch2 phase_gen decision_logic bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RUNS := build/signoff

.PHONY: all netlists layout cosim layout-rules layout-png modulator test signoff comparator-sweep switch-ron ota-plots model-runs model-spectrum model-sndr-amplitude crossings power-hot overload references ota1-noise-split gate-netlist top-check top-start area-estimate clean

all: netlists layout cosim

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and drops lines
# when many start at once unless undo stays in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -q '^\.ends' $@ || { echo "netlist $@ is cut off"; exit 1; }

# jacmod_test as a d_cosim library for the selftest bench, built as ngspice's
# vlnggen script builds it. vlnggen itself names its output after a .v file,
# so the steps are spelled out here.
NGSPICE_SHIM ?= $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/src
COSIM := build/cosim
COSIM_SOURCES := benches/selftest/jacmod_test_cosim.sv rtl/jacmod_test.sv
VERILATE := verilator --Mdir $(COSIM)/obj --prefix Vlng --top-module jacmod_test_cosim

cosim: $(COSIM)/jacmod_test.so

$(COSIM)/jacmod_test.so: $(COSIM_SOURCES)
	@test -f $(NGSPICE_SHIM)/verilator_shim.cpp || { echo "no verilator_shim.cpp in $(NGSPICE_SHIM)"; exit 1; }
	rm -rf $(COSIM) && mkdir -p $(COSIM)/obj
	$(VERILATE) --cc $(COSIM_SOURCES) > $(COSIM)/build.log 2>&1 || { tail -20 $(COSIM)/build.log; exit 1; }
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM)/obj/Vlng.h > $(COSIM)/obj/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM)/obj/Vlng.h > $(COSIM)/obj/outputs.h
	: > $(COSIM)/obj/inouts.h
	@grep -q 'inputs,2,0' $(COSIM)/obj/inputs.h && grep -q 'outputs,2,0' $(COSIM)/obj/outputs.h \
	  || { echo "jacmod_test_cosim ports not found in Vlng.h"; exit 1; }
	$(VERILATE) -CFLAGS -fpic -CFLAGS -I$(NGSPICE_SHIM) --cc --build --exe \
	  $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(COSIM_SOURCES) \
	  >> $(COSIM)/build.log 2>&1 || { tail -20 $(COSIM)/build.log; exit 1; }
	g++ --shared $(COSIM)/obj/verilator_shim.o $(COSIM)/obj/verilated.o $(COSIM)/obj/verilated_threads.o \
	  $(COSIM)/obj/Vlng__ALL.a -pthread -o $@

DRAWN := comparator ota1

layout: $(DRAWN:%=build/layout/%.gds)

# ota1.tcl also writes build/layout/ota1.lef
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "no GDS from $<"; exit 1; }

layout-rules: layout
	for cell in $(DRAWN); do \
	  PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/$$cell.gds || exit 1; \
	done

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	python3 layout/render.py $< $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp $@

modulator: netlists
	signoff sim $(CONFIG) modulator --corner typ

test: netlists
	python3 -m pytest

signoff: netlists
	signoff run $(CONFIG)

# the same bench on the schematic and on the extracted comparator, drawn together
SWEEP_LOG := spec/comparator_sweep/typ/run.log
comparator-sweep: netlists layout
	signoff sim $(CONFIG) comparator_sweep --corner typ --schematic -j 1 --out $(RUNS)/comparator-sweep-schematic
	signoff sim $(CONFIG) comparator_sweep --corner typ -j 1 --out $(RUNS)/comparator-sweep-extracted
	PYTHONPATH=python python3 -m jacmod.comparator_sweep \
	  --schematic $(RUNS)/comparator-sweep-schematic/$(SWEEP_LOG) \
	  --extracted $(RUNS)/comparator-sweep-extracted/$(SWEEP_LOG) \
	  --output doc/comparator_sweep.png

switch-ron: netlists
	signoff sim $(CONFIG) switch_ron --corner slow_cold
	PYTHONPATH=python python3 -m jacmod.switch_ron \
	  $(RUNS)/jacmod.sim.switch_ron/spec/switch_ron/slow_cold/switch_ron.dat \
	  --output doc/switch_ron.png

ota-plots: netlists
	signoff sim $(CONFIG) ota1_loop --corner typ,slow,fast
	signoff sim $(CONFIG) ota1_swing --corner typ,slow,slow_cold,fast
	PYTHONPATH=python python3 -m jacmod.ota_plots loop --runs $(RUNS) --output doc/ota1_loop_gain.png
	PYTHONPATH=python python3 -m jacmod.ota_plots swing --runs $(RUNS) --output doc/ota1_swing_gain.png

MODEL_CORNERS := typ slow slow_cold fast
model-runs: netlists layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(RUNS)/model-$$corner || exit 1; \
	done

# dout_sndr.txt is the worst seed's -6 dBFS record of its corner
model-spectrum: model-runs
	PYTHONPATH=python python3 -m jacmod.spectrum --worst --plot doc/model_spectrum.png \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(RUNS)/model-$(corner)/spec/model/$(corner)/dout_sndr.txt)

model-sndr-amplitude: model-runs
	PYTHONPATH=python python3 -m jacmod.spectrum --sweep --plot doc/model_sndr_amplitude.png \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(RUNS)/model-$(corner)/spec/model/$(corner)/sndr_amplitude.txt)

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ff_hot_low,ss_cold_high,ss_fast_passives,ff_slow_passives
crossings: netlists layout
	for bench in phases switch_ron decision_logic comparator_delay ota1_loop ota2_loop settling startup; do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) || exit 1; \
	done

# ota1 noise by device group, on the schematic, whose device names the split reads
ota1-noise-split: netlists
	signoff sim integration/integration.toml ota1_noise_split --schematic --corner typ,slow -j 2 --out $(RUNS)/ota1-noise-split

# analog power at the hottest fast case (ff, 1.32 V, 85 C), about 6 minutes
power-hot: netlists layout
	signoff sim $(CONFIG) startup --corner fast --at temp=85 -j 1 --out $(RUNS)/power-hot

# 1.0 FS for 64 clocks, then +0.25 FS, on transistors at slow_cold (about 14 minutes)
overload: netlists layout
	signoff sim integration/integration.toml overload --corner slow_cold -j 1 --out $(RUNS)/overload

# reference, VCM and input currents and DOUT delay, about 4 minutes a corner
references: netlists layout
	signoff sim integration/integration.toml references --corner typ,slow,fast -j 1 --out $(RUNS)/references

# SPICE of the test-mode logic from the flow's final netlist, on the kit's
# standard cells; the flow runs first when its netlist is missing or stale
FLOW_NETLIST := build/flow/results/ihp-sg13g2/jacmod_test/base/6_final.v
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell

$(FLOW_NETLIST): rtl/jacmod_test.sv $(wildcard flow/*)
	bash flow/run.sh

gate-netlist: $(FLOW_NETLIST)
	PYTHONPATH=python python3 -m jacmod.gate_spice $(FLOW_NETLIST) \
	  --library $(STDCELL)/spice/sg13g2_stdcell.spice --lef $(STDCELL)/lef/sg13g2_stdcell.lef \
	  --source "the flow's final netlist (6_final.v)" --output spice/jacmod_test.spice

# the delivered top read by ngspice, through the first clock edge, every corner (about 2 minutes a corner)
top-check: netlists layout
	signoff sim $(CONFIG) top --corner typ,slow,slow_cold,fast -j 2 --out $(RUNS)/top-check

# the gate-level logic leaves reset and sets HOLD, on transistors at typ (about 9 minutes)
top-start: netlists layout
	signoff sim integration/integration.toml top_start --corner typ -j 1 --out $(RUNS)/top-start

# areas of the blocks not drawn yet, calibrated on the drawn comparator
area-estimate: netlists
	PYTHONPATH=python python3 -m jacmod.area_estimate --comparator-area 486

clean:
	rm -rf build
