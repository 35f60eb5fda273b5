JACMOD datasheet
================

JACMOD is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the biopotential channel of a wearable sensing
chip. It digitizes a 1 kHz band at a 512 kHz clock (OSR 256) and reaches
at least 80 dB SNDR for a -6 dBFS tone on IHP SG13G2 sg13_lv devices, from
1.08 to 1.32 V and -20 to 85 C. Full scale is VREFP - VREFN = 0.5 V
differential, so an input of +0.25 FS (+125 mV) gives a ones density of
0.625 on DOUT. A self-test that a production tester runs through one pin
(TEST) checks one of the four input capacitor units and returns two counts
and a verdict on SO.

Two delaying integrators (Cs/Ci = 0.5 each) feed a clocked comparator, and
the 1-bit DAC level is sampled on the same capacitors as the input. The
comparator's latch is sized from its three transient phases, so its decision
time falls as 1/Idc of the latch and only logarithmically with the input.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V
     - analog supply of every transistor-level block
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - supply of the test-mode logic, equal to VDDA
   * - VINP, VINN
     - input
     - 0.35 to 0.85 V each
     - differential input, driven through up to 1 kohm a side
   * - VREFP, VREFN, VCM
     - input
     - 0.85, 0.35, 0.6 V
     - references, decoupled with 10 pF at the pin
   * - IBIAS
     - input
     - 5 uA into the pin
     - bias current; the pin sits at 0.55 to 0.72 V
   * - CLK
     - input
     - 512 kHz, VDDA levels
     - clock; the comparator decides as CLK rises
   * - TEST
     - input
     - VDDD levels
     - self-test while high; low clears the test-mode logic at once
   * - DOUT
     - output
     - VDDA levels
     - bitstream, 1 when the input is positive, changes on the falling CLK
       edge, drives 1 pF
   * - SO
     - output
     - VDDD levels
     - self-test frame, then PASS while TEST stays high; low while TEST is
       low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA, VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - CLK
     -
     - 512 kHz
     -
   * - Input common mode (VINP + VINN)/2
     - 0.60 V
     -
     - 0.65 V
   * - Differential input
     - -0.25 V
     -
     - +0.25 V

VDDD was simulated equal to VDDA at every corner, so only that case is
covered.

The pin range of each input is wider than the range of input common mode in
which the modulator meets its figures. Charge conservation puts the first
summing nodes at VCMI + VCM - Vicm (VCMI = VREFP = 0.85 V), so an input
common mode below VCM lifts them above 0.85 V, where the first OTA's input
pair runs out of headroom. The range of 0.60 to 0.65 V keeps the summing
nodes from 0.85 down to 0.80 V. For example, VINP = 0.6 V with VINN = 0.35 V
is a legal +0.5 FS input on the pins, but its common mode of 0.475 V is
outside the range, and at the slow corner the first OTA's gain falls from
63.9 dB at 0.85 V to 53.3 dB at 0.90 V on its summing nodes (ota1_loop,
slow, schematic).

Results
-------

Each figure gives its bench, the corners it was taken at and the netlist:
transistors with the comparator extracted (capacitance only) and every other
analog cell a schematic with estimated wire loads, the schematic of one
block, or the real-number model. Min, typ and max are taken over the corners
of the specification: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C),
slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with slow and
fast passives at the slow and fast corners. Transistor figures are from the
whole sign-off run of signoff/jacmod.toml, except those in brackets, which
come from ``signoff sim`` of the same netlists at corners that the row does
not ask for. Model and logic figures are from ``signoff sim`` of the model,
logic, flow and selftest benches. Noise figures, and the SNDR and dynamic
range that follow from them, are .noise estimates: ngspice has no periodic
noise analysis, and the model carries kT/C and first-OTA noise sized from
.noise runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Bench, netlist
   * - Ones density at +0.25 FS, 256 clocks
     - 0.605 to 0.645
     - 0.621 (slow)
     - 0.625
     - 0.625
     - modulator, transistors
   * - Ones density at -0.5 FS, 256 clocks
     - 0.23 to 0.27
     -
     - 0.250
     -
     - modulator_negative, transistors, typ only
   * - SNDR, -6 dBFS 250 Hz tone, 1 kHz band (.noise estimate)
     - at least 80 dB
     - 83.3 dB (slow)
     - 84.6 dB
     - 85.6 dB (slow_cold)
     - model
   * - Dynamic range, 1 kHz band (.noise estimate)
     - stretch 90 dB
     - 89.9 dB (slow)
     - 90.6 dB
     - 91.5 dB (slow_cold)
     - model
   * - Model ones density at +0.25 FS and -0.5 FS
     - 0.605 to 0.645, 0.23 to 0.27
     -
     - 0.621, 0.250
     -
     - model, typ only
   * - Model against transistors, ones density
     - at most 0.015
     -
     - 0.004, 0.000
     -
     - model and modulator benches, typ
   * - Comparator decision time at 1 mV
     - at most 20 ns (stretch 10 ns)
     - 6.68 ns (slow_cold)
     - (6.80 ns)
     - 6.99 ns (slow)
     - comparator_delay, extracted; the fast corner gave (6.94 ns)
   * - Comparator offset, sigma of 30 samples
     - at most 8 mV
     -
     - 2.43 mV
     -
     - comparator_offset, extracted, typ
   * - First OTA DC gain under integrator load
     - at least 60 dB
     - 63.9 dB (slow)
     - 72.7 dB
     - 76.3 dB (fast)
     - ota1_loop, schematic
   * - First OTA phase margin
     - at least 60 deg
     - 63.7 (fast)
     - 68.8
     - 73.4 (slow_cold)
     - ota1_loop, schematic
   * - First OTA common-mode phase margin
     - at least 45 deg
     - 49.3 (fast)
     - 61.4
     - 76.4 (slow_cold)
     - ota1_loop, schematic
   * - Second OTA phase margin
     - at least 45 deg
     - 74.4 (fast)
     - 80.0
     - 104.1 (slow_cold)
     - ota2_loop, schematic
   * - Second OTA common-mode phase margin
     - at least 45 deg
     - 58.1 (fast)
     - 60.6
     - 79.5 (slow_cold)
     - ota2_loop, schematic
   * - First integrator settling to 0.1 %, full-scale step
     - at most 400 ns
     - 148 ns (slow_cold)
     - (174 ns)
     - 155 ns (slow)
     - settling, transistors; the fast corner gave (106 ns)
   * - Output common mode after power-up
     - at most 50 mV
     - 3.8 mV (fast)
     - 5.2 mV
     - 7.0 mV (slow_cold)
     - startup, transistors
   * - Analog supply power in operation
     - at most 200 uW
     - (142.4 uW, slow_cold)
     - 174.2 uW
     - (192.0 uW, fast)
     - startup, transistors
   * - Self-test count difference B - A
     - 12 to 20
     -
     - 16
     -
     - selftest, transistors with the logic in d_cosim, typ
   * - Test-mode logic, worst slack with 5 % derate
     - at least 0 ns
     - 0.115 ns (fast)
     -
     - 0.346 ns (slow)
     - flow, routed layout with extracted RC
   * - Test-mode logic, routing and DRC violations
     - 0
     -
     - 0
     -
     - flow

The first OTA's in-band noise from ota1_noise (flicker, sampled thermal and
kT/C, .noise estimate) is 1.06e-10 to 1.52e-10 V2 over the corners, the
highest at slow.

Spectrum
--------

The -6 dBFS spectrum of the model at typ and at the worst corner for SNDR
(slow), from 2^16 clocks with a 4-term Blackman-Harris window. Noise in the
band is counted from 39 Hz, the first bin clear of the window's DC lobe, and
the lobe's bins are counted at the mean noise per bin of the rest of the
band.

.. image:: model_spectrum.png
   :alt: model spectrum at typ and slow

Decision time
-------------

comparator_sweep sets the latch DC current Idc and measures the decision
time at several input differences (typ, schematic, before the comparator was
drawn). The time falls as 1/Idc, and a tenfold larger input saves only a
constant.

.. image:: comparator_sweep.png
   :alt: decision time against 1/Idc

Self-test
---------

The self-test runs while TEST is high. TEST must be low while VDDD rises and
for two clocks after, because the test-mode logic has no power-on reset. A
tester that cannot ensure this pulses TEST low for at least one clock before
a test. The test starts two rising CLK edges after TEST rises. Rising edges
are counted below from the first one after TEST rises.

.. list-table::
   :header-rows: 1

   * - Edges
     - Step
   * - 1 to 3
     - reset release and start
   * - 4 to 19
     - every input unit samples VCM (16 clocks)
   * - 20 to 147
     - count A: ones of DOUT over 128 clocks, about 64
   * - 148 to 163
     - unit 0 samples VREFP and VREFN as well (16 clocks)
   * - 164 to 291
     - count B over 128 clocks, about 80
   * - 292 to 309
     - frame on SO
   * - 310 on
     - PASS on SO until TEST falls

SO changes on the falling CLK edge, so a tester reads each bit on the next
rising edge. The frame is 18 bits long:

.. list-table::
   :header-rows: 1

   * - Bit
     - Content
   * - 1
     - start bit, 1
   * - 2 to 9
     - count A, MSB first
   * - 10 to 17
     - count B, MSB first
   * - 18
     - PASS, 1 when B - A lies from 12 to 20

One unit of four on the references adds +0.25 FS, so B - A is 16 for a good
part. A unit whose capacitor is half or twice its size gives B - A of about 9
or 25 and fails (logic bench, model).

The selftest bench runs the whole test on transistors at typ, with the
test-mode logic compiled from its RTL by Verilator and run in ngspice's
d_cosim beside the analog core, and decodes the frame on SO.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
   * - count A
     -
     - 64
   * - count B
     -
     - 80
   * - B - A
     - 12 to 20
     - 16
   * - PASS
     -
     - 1

The whole test takes 309 clocks from the rise of TEST to the end of the
frame, about 0.60 ms.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - comparator
     - 530 um2 (25.0 um by 21.2 um)
     - drawn layout (comparator.area_um2, signoff/comparator.toml)
   * - test-mode logic
     - 3,972 um2 of standard cells in a block of 120 um by 120 um
     - routed layout from the flow bench
   * - rest of the analog core
     - about 28,000 um2, an estimate
     - not drawn; the netlists hold 14,640 um2 of MIM capacitor and
       4,400 um2 of transistor gate, taken with 30 % around the capacitors
       and twice the gate area

With the logic block as routed, the whole modulator comes to about
0.043 mm2, an estimate until the analog core is drawn.

.. image:: comparator_layout.png
   :alt: comparator layout
