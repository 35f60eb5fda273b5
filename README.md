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
schematic decides in 3.08 ns and the extracted cell in 4.73 ns.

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

## Results

Transistor figures are from the whole `signoff run` of signoff/jacmod.toml,
at the corners of the locked limits: typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C).
The comparator is drawn, and every bench that contains it runs its extracted
netlist (capacitance only). The other cells are schematic netlists with
estimated wire loads. Figures at corners that a row does not ask for, the
segmented modulator runs, and the model, logic, flow and selftest figures
come from `signoff sim` of the same netlists. The model's noise, and the
SNDR and dynamic range that follow from it, are .noise estimates. A row not
shown as met here stands in `signoff/pending` with its reason. The datasheet
(doc/datasheet.rst) gives the same figures as min, typ and max.

| Row | Limit | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| Ones density at +0.25 FS, 256 clocks | 0.605 to 0.645 | modulator | 0.625 (160 ones) | 0.621 (159 ones) | 0.625 (160 ones) | 0.625 (160 ones) |
| Ones density at -0.5 FS, 256 clocks | 0.23 to 0.27 | modulator_negative | 0.250 (64 ones) | | | |
| Comparator decision time at 1 mV | at most 20 ns (stretch 10 ns) | comparator_delay | 6.80 ns | 6.99 ns | 6.68 ns | 6.94 ns |
| Comparator offset, sigma of 30 samples | at most 8 mV | comparator_offset | 2.43 mV | | | |
| First OTA DC gain under integrator load | at least 60 dB | ota1_loop | 72.7 dB | 63.9 dB | 69.0 dB | 76.3 dB |
| First OTA gain, summing nodes at 0.80 and 0.85 V (own row) | at least 63 dB | ota1_loop | 72.7 dB | 63.9 dB | 69.0 dB | 76.3 dB |
| First OTA phase margin | at least 60 deg | ota1_loop | 68.8 | 72.6 | 73.4 | 63.7 |
| First OTA common-mode phase margin | at least 45 deg | ota1_loop | 61.4 | 71.0 | 76.4 | 49.3 |
| Second OTA phase margin | at least 45 deg | ota2_loop | 80.0 | 88.6 | 104.1 | 74.4 |
| Second OTA common-mode phase margin | at least 45 deg | ota2_loop | 60.6 | 69.3 | 79.5 | 58.1 |
| First integrator settling to 0.1 % | at most 400 ns | settling | 174 ns | 155 ns | 148 ns | 106 ns |
| Output common mode after power-up | at most 50 mV | startup | 5.2 mV | 6.3 mV | 7.0 mV | 3.8 mV |
| Analog supply power | at most 200 uW | startup | 174.2 uW | 157.3 uW | 142.4 uW | 192.0 uW |
| Decision logic select errors (own row) | 0 | decision_logic | 0 | 0 | 0 | 0 |
| SNDR, -6 dBFS 250 Hz tone, 1 kHz band | at least 80 dB | model | 84.6 dB | 83.3 dB | 85.6 dB | 85.3 dB |
| Dynamic range, 1 kHz band (stretch) | at least 90 dB | model | 90.6 dB | 89.9 dB | 91.5 dB | 91.4 dB |
| Model ones density at +0.25 FS | 0.605 to 0.645 | model | 0.621 (159 ones) | | | |
| Model ones density at -0.5 FS | 0.23 to 0.27 | model | 0.250 (64 ones) | | | |
| Model against transistors, +0.25 and -0.5 FS | at most 0.015 | model, modulator | 0.004, 0.000 | | | |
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

The phase-margin column of the own input common-mode row is the worse of
0.80 and 0.85 V, which is 0.80 V at fast (63.4 degrees).

Design benches without a row:

| Figure | typ | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|
| ota1 in-band noise, flicker + sampled thermal + kT/C (.noise estimate) | 1.26e-10 V^2 | 1.52e-10 V^2 | 1.06e-10 V^2 | 1.07e-10 V^2 | ota1_noise |
| SNDR that this noise leaves at -6 dBFS | 83.9 dB | 83.1 dB | 84.7 dB | 84.6 dB | ota1_noise |
| ota1 unity gain under integrator load | 5.58 MHz | 4.12 MHz | 5.73 MHz | 7.33 MHz | ota1_loop |
| ota1 DC gain at +/-0.35 V a side, the -6 dBFS peak (budget 50 dB at slow) | 70.9 dB | 55.7 dB | 64.7 dB | 75.1 dB | ota1_swing |
| ota1 DC gain at +/-0.40 V a side | 70.1 dB | 46.7 dB | 57.3 dB | 74.8 dB | ota1_swing |
| Test-mode logic, standard-cell area | 3972 um2 | | | | flow |

At the crossings of the specification's ranges (fast transistors hot at
1.08 V, slow transistors cold at 1.32 V, passives at the other end) every
block's shortest bench meets its limits (design notes, Crossings).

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

Build the netlists, the comparator layout and the d_cosim library of the
test-mode logic:

```
make
```

Run the main job, the whole modulator on transistors at the typical corner
(272 clocks in segments, about 18 minutes on one ngspice thread):

```
make modulator
```

Run the tests (netlists, the Python measurements, the segmented transient
and the layout rule script):

```
make test
```

Check a drawn layout against the latch-up tie distance (LU.b) and the
wide-line spacing rules of the kit (exit status 0 when clean):

```
PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/comparator.gds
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
the model's parameters to them. `make model-spectrum` runs it at every
corner and draws doc/model_spectrum.png. The test-mode logic
(rtl/jacmod_test.sv) has its benches in tb/ (`bash tb/logic.sh`) and its
stock OpenROAD flow in flow/ (`bash flow/run.sh`, about two minutes).

`make signoff` runs the whole sign-off, which takes many minutes. `.ci/run`
installs what it uses, builds every netlist from the schematics, the
comparator's layout from its Magic script and the d_cosim library, runs the
tests and the layout rule script, and then `signoff run` on each
configuration in `signoff/` (jacmod.toml for the whole modulator, the model
and the logic, comparator.toml for the drawn comparator alone).
`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells; each .sch is the source of its netlist |
| layout/ | Magic Tcl script of the comparator layout, and the script that draws its picture |
| spice/ | integrator1, integrator2 and jacmod_core, hand-written SPICE |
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
