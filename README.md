# JACMOD

JACMOD is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the biopotential channel of a wearable sensing chip.
It digitizes a 1 kHz band at a 512 kHz clock (OSR 256) on IHP SG13G2 sg13_lv
devices, from one analog supply of 1.08 to 1.32 V over -20 to 85 C. Full scale
is VREFP - VREFN = 0.5 V differential. The design goal is 80 dB SNDR for a
-6 dBFS tone.

Its clocked comparator carries the design's technique. An NMOS pair feeds,
through PMOS mirrors, a cross-coupled NMOS latch loaded by the mirror outputs
and cleared by an NMOS reset. The latch is sized from its three transient
phases (charging to threshold, the rise to the diode level, regeneration with
pole (gm - go)/C), so the decision time falls as 1/Idc of the latch and only
logarithmically with the input. The sweep below is comparator_sweep at typ,
run on the schematic and on the extracted comparator and drawn side by side
by `make comparator-sweep`. At 1 mV and 4.1 uA of latch current the
schematic decides in 3.08 ns and the extracted cell in 3.94 ns.

![Decision time against 1/Idc and input](doc/comparator_sweep.png)

## Block diagram

```
            P1 P2 P1D P2D (phase_gen from CLK)
                 |
 VINP --+  +-----------------------+      +----------------------+      +------------+
 VINN --+->| integrator1           |----->| integrator2          |----->| comparator |--+
 VCM ------| 4 x input_unit (Cs1)  | OUT1 | branch2 (Cs2)        | OUT2 | latch, RST |  |
 VREFP ----| Ci1 = 2 Cs1, ota1     |      | Ci2 = 2 Cs2, ota2    |      +------------+  |
 VREFN ----+-----------------------+      +----------------------+                      |
                 ^  DP/DN (DAC)                ^  DP/DN                                  |
                 +-----------------------------+---------- decision_logic <-------------+
                                                           BIT, DOUT (falling CLK), selects
 IBIAS -> bias -> 5 uA to ota1, ota2, comparator

 TEST, CLK, DOUT -> jacmod_test (test-mode logic, VDDD) -> HOLD, UNIT to decision_logic; SO
```

Both integrators are delaying and sample their input and the 1-bit DAC level
on the same capacitor, with Cs/Ci = 0.5 in both stages. The summing nodes sit
at VCMI = VREFP = 0.85 V, so the OTAs have NMOS input pairs. At slow_cold
the charge-path transmission gates at 0.85 V (top plate and VREFP) conduct
through their PMOS half, and the DAC gates to VREFN (0.35 V) through their
NMOS half, which is therefore the wider one (4 um against 2 um of PMOS in
input_unit, 3 um against 1 um in branch2; switch_ron at slow_cold).

## Delivered netlist

The IP as delivered is the subcircuit jacmod in spice/jacmod.spice, with
the pins of the datasheet's pin table in its order. It holds the analog core
jacmod_core and the test-mode logic as the gate netlist that the OpenROAD
flow routed (spice/jacmod_test.spice, 260 kit standard cells on VDDD). The
benches below run jacmod_core, with HOLD and UNIT driven by the bench or, in
selftest, by the RTL of jacmod_test in d_cosim. The top bench reads the whole
of jacmod in ngspice and takes one clock edge (own row top_selects_idle at
typ in sign-off, every corner with `make top-check`), and the
top_start integration run takes the gate netlist through the start of a
self-test at typ, where it sets HOLD after the third clock edge as the RTL
does (design notes, Top netlists).

## Results

Transistor figures are from `signoff sim` of signoff/jacmod.toml on the
committed netlists, at the corners of the locked limits: typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff,
1.32 V, -20 C). The comparator and ota1 are drawn, and every bench that
contains them runs their extracted netlists (capacitance only). The other
cells are schematic netlists with estimated wire loads. The whole `signoff
run` that CI makes runs the same benches on the same netlists. The model's noise, and the SNDR
and dynamic range that follow from it, are .noise estimates. A row not shown
as met here stands in `signoff/pending` with its reason. The datasheet
(doc/datasheet.rst) gives the same figures as min, typ and max.

| Row | Limit | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| Ones density at +0.25 FS, 256 clocks | 0.605 to 0.645 | modulator | 0.625 (160 ones) | 0.629 (161 ones) | 0.625 (160 ones) | 0.625 (160 ones) |
| Ones density at -0.5 FS, 256 clocks | 0.23 to 0.27 | modulator_negative | 0.250 (64 ones) | | | |
| Comparator decision time at 1 mV, worse direction | at most 20 ns (stretch 10 ns) | comparator_delay | 5.33 ns | 5.42 ns | 5.29 ns | 5.56 ns |
| Comparator offset, sigma of 30 samples | at most 8 mV | comparator_offset | 2.26 mV | 2.31 mV | 2.24 mV | 2.24 mV |
| First OTA DC gain under integrator load | at least 60 dB | ota1_loop | 72.8 dB | 68.1 dB | 71.2 dB | 77.8 dB |
| First OTA gain, summing nodes 0.80 to 0.87 V (own row) | at least 63 dB | ota1_loop | 72.4 dB | 67.4 dB | 70.6 dB | 77.3 dB |
| First OTA phase margin | at least 60 deg | ota1_loop | 71.7 | 72.7 | 76.0 | 70.3 |
| First OTA phase margin, 0.80 to 0.87 V (own row) | at least 63 deg | ota1_loop | 71.6 | 72.6 | 75.9 | 70.2 |
| First OTA common-mode phase margin | at least 45 deg | ota1_loop | 63.0 | 64.8 | 65.5 | 60.4 |
| First OTA common-mode margin, 0.80 to 0.87 V (own row) | at least 50 deg | ota1_loop | 61.5 | 63.6 | 64.2 | 58.3 |
| First OTA phase margin and gain, 10 mismatch samples (own rows) | at least 60 deg, 60 dB | ota1_loop | | 72.3, 68.0 dB | | |
| Second OTA phase margin | at least 45 deg | ota2_loop | 80.0 | 88.6 | 104.1 | 74.4 |
| Second OTA common-mode phase margin | at least 45 deg | ota2_loop | 60.6 | 69.3 | 79.5 | 58.1 |
| First integrator settling to 0.1 % | at most 400 ns | settling | | 297 ns | 319 ns | |
| Output common mode after power-up | at most 50 mV | startup | 14.1 mV | 2.5 mV | 6.6 mV | 28.0 mV |
| Analog supply power | at most 200 uW | startup | 133.3 uW | 119.1 uW | 114.0 uW | 148.5 uW |
| Decision logic select errors (own row) | 0 | decision_logic | 0 | 0 | 0 | 0 |
| SNDR, -6 dBFS 250 Hz tone, 1 kHz band, 8 seeds | at least 80 dB | model | 86.2 dB | 85.3 dB | 87.0 dB | 86.9 dB |
| Dynamic range, 1 kHz band, 8 seeds (stretch) | at least 90 dB | model | 92.2 dB | 91.4 dB | 92.9 dB | 93.0 dB |
| Model ones density at +0.25 FS | 0.605 to 0.645 | model | 0.625 (160 ones) | | | |
| Model ones density at -0.5 FS | 0.23 to 0.27 | model | 0.250 (64 ones) | | | |
| Model against transistors, +0.25 and -0.5 FS | at most 0.015 | model, modulator | 0.000, 0.000 | | | |
| Self-test count difference B - A | 12 to 20 | selftest | 16 (A 64, B 80) | | | |
| Test-mode logic bench failures | 0 | logic | 0 | | | |
| Test-mode logic unknown outputs after reset | 0 | logic | 0 | | | |
| Test-mode logic worst slack, slow and fast, 5 % derate | at least 0 ns | flow | 0.346 ns, 0.115 ns (1) | | | |
| Test-mode logic routing and DRC violations | 0 | flow | 0 (2, 3) | | | |

(1) Both slack corners are timed on one nominal-RC SPEF, because the
platform has one RCX rules file. (2) The flow's 15 density and fill DRC
items are printed apart and are not counted, because they are chip-level
rules. (3) The logic has no LVS, because the flow's make lvs fails as
installed. Each stands in `signoff/pending` (flow_nominal_rc,
flow_density_rules, flow_no_lvs).

The own rows over the summing-node range give the worst of 0.80, 0.825,
0.85 and 0.87 V. The gain is lowest at 0.87 V and the common-mode margin at
0.80 V. The settling row is asked at slow and slow_cold only, and the bench
was run there. Every figure above comes from runs with both drawn blocks
extracted, except the comparator's decision time at typ and fast and its
offset at slow, slow_cold and fast. Those come from earlier `signoff sim`
runs of the same redrawn cell, whose benches hold neither OTA.

Design benches without a row:

| Figure | typ | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|
| ota1 in-band noise, flicker + sampled thermal + kT/C (.noise estimate) | 7.03e-11 V^2 | 8.58e-11 V^2 | 5.89e-11 V^2 | 5.86e-11 V^2 | ota1_noise |
| SNDR that this noise leaves at -6 dBFS | 86.5 dB | 85.6 dB | 87.2 dB | 87.3 dB | ota1_noise |
| ota1 unity gain under integrator load | 3.59 MHz | 2.76 MHz | 3.77 MHz | 4.59 MHz | ota1_loop |
| ota1 supply current with its bias branch | 73.6 uA | 73.2 uA | 71.4 uA | 74.2 uA | ota1_loop |
| ota1 DC gain at +/-0.35 V a side, the -6 dBFS peak (budget 50 dB at slow) | 71.0 dB | 63.3 dB | 68.4 dB | 75.9 dB | ota1_swing |
| ota1 DC gain at +/-0.40 V a side | 70.3 dB | 55.3 dB | 63.8 dB | 75.4 dB | ota1_swing |
| Model SNDR of the worst of 8 seeds | 85.5 dB | 84.7 dB | 86.3 dB | 86.4 dB | model |
| Model largest stable input | -1 dBFS | -1 dBFS | -1 dBFS | -1 dBFS | model |
| Comparator decision time, BIT rising / falling (aim: within 10 %) | 5.10 / 5.33 ns | 5.09 / 5.42 ns | 4.98 / 5.29 ns | 5.41 / 5.56 ns | comparator_delay |
| Comparator area as drawn | 486 um2 (20.0 x 24.3 um) | | | | lvs of comparator.toml |
| ota1 area as drawn | 18,620 um2 (100.0 x 186.2 um) | | | | lvs of ota1.toml |
| Test-mode logic, standard-cell area | 3972 um2 | | | | flow |

At the crossings of the specification's ranges (fast transistors hot at
1.08 V, slow transistors cold at 1.32 V, passives at the other end) every
block's shortest bench meets its limits (design notes, Crossings). The
tightest case for ota1 is fast transistors at 85 C and 1.08 V, where its
gain is 66.0 dB with the summing nodes at 0.85 V. The startup bench
completed at three crossings, with at most 27.4 mV of common-mode error. At
slow transistors cold at 1.32 V it stopped during the supply ramp with
"timestep too small" on the extracted netlists, and it completed with 29.4 mV
on the schematic netlists of every cell.

## Using it

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts (ihp-sg13g2 platform, under `FLOW_HOME`, default
`/opt/orfs/flow`) and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`). The Python measurements, the layout rule script and the tests
need numpy, matplotlib, pytest and klayout (the KLayout Python module).
Install them once with

```
python3 -m pip install numpy matplotlib pytest klayout
```

Only a run whose last line reads SIGNOFF PASS is
signed off. Until then `signoff run` ends in SIGNOFF OPEN, and
`signoff/pending` lists every figure that is not met and every part that is
not built yet, with its reason.

Build the netlists, the layouts of the comparator and ota1 and the d_cosim
library of the test-mode logic:

```
make
```

Run the main job, the whole modulator on transistors at the typical corner
(272 clocks in segments on one ngspice thread). With both drawn blocks
extracted a corner took 43 to 47 minutes beside about nine other runs on an
8-core machine, about twice what a quieter machine takes:

```
make modulator
```

Run the tests (netlists, the Python measurements, the segmented transient
and the layout rule script):

```
make test
```

Check a drawn layout against the latch-up tie distance (LU.b) and the
wide-line spacing rules of the kit (exit status 0 when clean). `make
layout-rules` checks both layouts.

```
PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/comparator.gds
PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/ota1.gds
```

The integration runs record the analog power at the hottest fast case (ff,
1.32 V, 85 C, about 6 minutes), the overload recovery on transistors at
slow_cold (1.0 FS for 64 clocks, then +0.25 FS, about 14 minutes), and the
reference currents and DOUT delay at typ, slow and fast (about 3 minutes a
corner). The datasheet's Integration section gives their results.

```
make power-hot
make overload
make references
```

The real-number model (model/jacmod_model.sv) is run by the model bench,
which first simulates ota1, ota2 and the comparator at its corner and fits
the model's parameters to them. `make model-spectrum` and
`make model-sndr-amplitude` run it at every corner (2 to 3 minutes a
corner) and draw doc/model_spectrum.png and doc/model_sndr_amplitude.png. The test-mode logic
(rtl/jacmod_test.sv) has its benches in tb/ (`bash tb/logic.sh`) and its
stock OpenROAD flow in flow/ (`bash flow/run.sh`, about two minutes).

`make gate-netlist` regenerates spice/jacmod_test.spice from the flow's
final netlist, running the flow first when its netlist is missing or stale.
`make top-check` runs the top bench on jacmod at every corner (about 2
minutes a corner), `make top-start` the top_start run (about 9 minutes), and
`make area-estimate` prints the area estimate of the blocks that are not
drawn yet (datasheet, Area).

`make signoff` runs the whole sign-off, which takes many minutes. `.ci/run`
installs what it uses, builds every netlist from the schematics, the layouts
of the comparator and ota1 from their Magic scripts and the d_cosim library,
runs the tests and the layout rule script on both layouts, and then `signoff
run` on each configuration in `signoff/` (comparator.toml for the drawn
comparator alone, ota1.toml for the drawn ota1 alone, and jacmod.toml for
the whole modulator, the model and the logic).
`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells; each .sch is the source of its netlist |
| layout/ | Magic Tcl scripts of the comparator and ota1 layouts, and the script that draws their pictures |
| spice/ | integrator1, integrator2, jacmod_core and the delivered top jacmod, hand-written SPICE; jacmod_test.spice, the gate netlist of the test-mode logic, generated by python/jacmod/gate_spice.py |
| benches/ | one ngspice deck a bench, the shared pin sources, the model's block decks and the self-test's d_cosim wrapper |
| rtl/ | jacmod_test, the test-mode controller |
| model/ | jacmod_model, the real-number model of the modulator |
| tb/ | SystemVerilog benches of the controller and of the model |
| flow/ | the stock OpenROAD flow of jacmod_test and its script |
| python/jacmod/ | bitstream counting, segmented transient, overload run and recovery count, model fit and bench, spectrum and SNDR, self-test frame, flow reports, sweep, switch and OTA plots, the layout rule script, with their tests |
| signoff/ | the sign-off configurations, the copies of the locked limits, pending |
| crossings/ | configuration of the crossing corners, run outside CI |
| integration/ | configuration of the integration runs (overload recovery, reference currents), run outside CI |
| doc/ | datasheet, design notes, design failures, design review, plots |
| tests/ | netlist tests; cases/ and fixtures/ for test inputs, faults/ for the planted faults |
