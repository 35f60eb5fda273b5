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
logarithmically with the input. The sweep below is comparator_sweep at typical
on the schematic.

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
```

Both integrators are delaying and sample their input and the 1-bit DAC level
on the same capacitor, with Cs/Ci = 0.5 in both stages. The summing nodes sit
at VCMI = VREFP = 0.85 V, so the OTAs have NMOS input pairs and every
charge-path transmission gate conducts through its PMOS half at slow_cold.

## Results

Figures from `signoff sim` on the schematic netlists (no block is drawn
yet), at the corners of the locked limits: typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C).
A row not shown as met here stands in `signoff/pending` with its reason.
The ones density row names the extracted comparator, which is not drawn
yet, so it stays open although the schematic meets it at every corner.

| Row | Limit | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| Ones density at +0.25 FS, 256 clocks | 0.605 to 0.645 | modulator | 0.625 (160 ones) | 0.625 (160 ones) | 0.625 (160 ones) | 0.625 (160 ones) |
| Ones density at -0.5 FS, 256 clocks | 0.23 to 0.27 | modulator_negative | 0.250 (64 ones) | | | |
| Comparator decision time at 1 mV | at most 20 ns (stretch 10 ns) | comparator_delay | 4.91 ns | 4.96 ns | 4.87 ns | 5.16 ns |
| DOUT glitches | 0 | comparator_delay | 0 | 0 | 0 | 0 |
| Comparator offset, sigma of 30 samples | at most 8 mV | comparator_offset | 3.18 mV | | | |
| First OTA DC gain under integrator load | at least 60 dB | ota1_loop | 69.3 dB | 61.4 dB | 67.8 dB | 74.1 dB |
| First OTA phase margin | at least 60 deg | ota1_loop | 73.2 | 86.8 | 91.0 | 64.0 |
| First OTA common-mode phase margin | at least 45 deg | ota1_loop | 75.2 | 85.9 | 93.6 | 67.1 |
| Second OTA phase margin | at least 45 deg | ota2_loop | 80.1 | 88.7 | 104.2 | 74.5 |
| Second OTA common-mode phase margin | at least 45 deg | ota2_loop | 60.6 | 69.3 | 79.5 | 58.1 |
| First integrator settling to 0.1 % | at most 400 ns | settling | 86 ns | 264 ns | 235 ns | 96 ns |
| Output common mode after power-up | at most 50 mV | startup | 1.65 mV | 2.92 mV | 6.78 mV | 3.15 mV |
| Analog supply power | at most 200 uW | startup | 116.7 uW | 105.0 uW | 96.9 uW | 128.0 uW |
| SNDR, -6 dBFS, on the model | at least 80 dB | model | not built | | | |

Design benches without a row, at typical unless stated:

| Figure | Value | Bench |
|---|---|---|
| ota1 input-referred flicker noise, 8 Hz to 1 kHz (.noise estimate) | 9.2e-11 V^2 against a 3.2e-11 V^2 budget | ota1_noise |
| ota1 sampled thermal noise in band (.noise estimate) | 7.9e-11 V^2 against a 2.5e-11 V^2 budget | ota1_noise |
| ota1 DC gain at 0 and at +/-0.40 V a side | 69.3 dB, 67.0 dB | ota1_swing |
| Weakest charge-path gate current at slow_cold | 39.7 uA (branch2), 67.3 uA (input units), at least 30 uA needed | switch_ron |
| Non-overlap at fast, P1D/P2D lag at fast and slow | 2.41 ns; 2.20 and 4.77 ns | phases |

## Using it

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, xschem and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`). The Python measurements, the layout rule script and the tests
need numpy, matplotlib, pytest and klayout (the KLayout Python module), which
`.ci/run` installs with pip. Only a run whose last line reads SIGNOFF PASS is
signed off.
Until then `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists
every figure that is not met and every part that is not built yet, with its
reason.

Run the main job, the whole modulator on transistors at the typical corner
(272 clocks, about half an hour on one ngspice thread):

```
make modulator
```

Run the tests (netlists, the Python measurements and the layout rule script):

```
make test
```

Check a drawn layout against the latch-up tie distance (LU.b) and the
wide-line spacing rules of the kit (exit status 0 when clean):

```
PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/comparator.gds
```

Note that only the charge-path gates at 0.85 V (top plate and VREFP) conduct
through their PMOS half. The DAC gates to VREFN (0.35 V) conduct through
their NMOS half, which is therefore the wider one (4 um against 2 um of PMOS
in input_unit, 3 um against 1 um in branch2).

`make signoff` runs the whole sign-off, which takes many minutes. `.ci/run`
installs what it uses, builds every netlist from the schematics and the
comparator's layout from its Magic script, runs the tests and the layout rule
script, and then `signoff run` on each configuration in `signoff/`
(jacmod.toml for the whole modulator, comparator.toml for the drawn
comparator alone). `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells; each .sch is the source of its netlist |
| layout/ | Magic Tcl script of the comparator layout, and the script that draws its picture |
| spice/ | integrator1, integrator2 and jacmod_core, hand-written SPICE |
| benches/ | one ngspice deck a bench, and the shared pin sources |
| python/jacmod/ | bitstream counting, sweep, switch and OTA plots, the layout rule script, with their tests |
| signoff/ | the sign-off configurations, the copies of the locked limits, pending |
| crossings/ | configuration of the crossing corners, run outside CI |
| doc/ | datasheet, design notes, design review, plots |
| tests/ | netlist tests; cases/ and fixtures/ for test inputs, faults/ for the planted faults |
