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

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, xschem and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`). Only a run whose last line reads SIGNOFF PASS is signed off.
Until then `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists
every figure that is not met and every part that is not built yet, with its
reason.

Run the main job, the whole modulator on transistors at the typical corner:

```
make modulator
```

Run the tests (netlists, schematic generators and the Python measurements):

```
make test
```

`make signoff` runs the whole sign-off, which takes many minutes. `.ci/run`
installs what it uses, builds every netlist from the schematics, runs the
tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, each written by the script of the same name through cells/schematic.py |
| spice/ | integrator1, integrator2 and jacmod_core, hand-written SPICE |
| benches/ | one ngspice deck a bench, and the shared pin sources |
| python/jacmod/ | bitstream counting, sweep and switch plots, with their tests |
| signoff/ | the sign-off configuration, the copy of the locked limits, pending |
| doc/ | datasheet, design notes, design review, plots |
| tests/ | tests of the cells and netlists; cases/, fixtures/ and faults/ for later inputs |
