JACMOD datasheet
================

JACMOD is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the biopotential channel of a wearable sensing
chip. It digitizes a 1 kHz band at a 512 kHz clock (OSR 256) on IHP SG13G2
sg13_lv devices, from 1.08 to 1.32 V and -20 to 85 C, and is designed for at
least 80 dB SNDR with a -6 dBFS tone. Full scale is VREFP - VREFN = 0.5 V
differential, so an input of +0.25 FS (+125 mV) gives a ones density of
0.625 on DOUT. A self-test that a production tester runs through one pin
(TEST) checks one of the four input capacitor units and returns two counts
and a verdict on SO.

Transistor runs show the ones densities of the loop, its settling, start-up
and power, and every block figure. The SNDR and the dynamic range are
predictions of the real-number model, whose noise is sized from .noise runs.
No transistor run measures them.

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
     - bitstream, 1 when the input is positive, changes after the falling
       CLK edge, drives 1 pF
   * - SO
     - output
     - VDDD levels
     - self-test frame, then PASS while TEST stays high; low while TEST is
       low

Top netlist
~~~~~~~~~~~

The delivered netlist is the subcircuit jacmod in spice/jacmod.spice. Its
ports are the pins of the table above, in the same order:

.. code-block:: text

   .subckt jacmod VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM IBIAS CLK TEST DOUT SO

It holds two instances. jacmod_core (spice/jacmod_core.spice) is the analog
modulator on VDDA and VSSA. jacmod_test is the test-mode logic as the
OpenROAD flow routed it, a gate netlist of 260 kit standard cells on VDDD and
VSSD (spice/jacmod_test.spice, generated from the flow's final netlist). The
logic reads CLK, TEST and DOUT and drives SO, and two internal nets, HOLD and
UNIT, into the core's decision logic. HOLD and UNIT pass from VDDD to VDDA
with no level shifter, so VDDD must equal VDDA.

ngspice reads the whole of jacmod and takes its first clock edge with TEST
low at every corner (top bench, HOLD, UNIT and SO stay under 7 mV). At typ
this was run with both drawn blocks extracted, and at the other corners
with the schematic ota1 and the previous comparator layout. At typ the gate
netlist leaves reset after TEST rises, raises HOLD 1.16 ns after the third
rising CLK edge, and the input units switch to VCM in the P1 of the fourth,
as in the RTL (top_start, transistors with the logic as gates, run with the
schematic ota1 and the previous comparator layout and not rerun).
The self-test figures below come from the RTL in d_cosim, because a whole
self-test with the logic as gates would take about 10 hours of simulation.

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
outside the range. At the slow corner the first OTA's gain is 68.1 dB with
its summing nodes at 0.85 V and 67.4 dB at 0.87 V (ota1_loop, slow,
extracted). An earlier run on the schematic ota1, with the former ideal load
of the bench, gave 66.9 dB at 0.90 V and 60.9 dB at 0.95 V. Those two points
were not rerun on the extracted cell. The top-plate switches add a step of
7 to 10 mV to the summing nodes (settling at slow and slow_cold), so within
the stated range they span 0.80 to about 0.86 V.

Results
-------

Each figure gives its bench and its netlist: transistors (the comparator and
ota1 extracted, capacitance only, and every other analog cell a schematic
with estimated wire loads), the schematic of one block, or the real-number
model. The corners are those of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 85 C
     - slow (wcs)
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - slow (wcs)
   * - fast
     - ff
     - 1.32 V
     - -20 C
     - fast (bcs)

Typ is the typ corner. Min and max are the lowest and the highest figure
over the four corners, and each names its corner. A row that a bench ran at
typ alone has no min or max. Every figure of this section is from
``signoff sim`` of signoff/jacmod.toml, one bench and corner a run, on the
netlists of the sign-off run. All of them come from runs with both drawn
blocks extracted, except where a comparator row says otherwise. Noise
figures, and the SNDR and dynamic range that follow from them, are .noise
estimates: ngspice has no periodic noise analysis, and the model carries
kT/C and first-OTA noise sized from .noise runs.

The figures of the modulator on transistors and of the first OTA depend on
ota1, and the model's on ota1 and on the model's own measurement, so each
group has a table of its own.

Modulator on transistors
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Bench
   * - Ones density at +0.25 FS, 256 clocks
     - 0.605 to 0.645
     - 0.625 (typ, slow_cold, fast)
     - 0.625 (typ)
     - 0.629 (slow)
     - modulator
   * - Ones density at -0.5 FS, 256 clocks
     - 0.23 to 0.27
     -
     - 0.250 (typ)
     -
     - modulator_negative, typ only
   * - First integrator settling to 0.1 %, full-scale step
     - at most 400 ns at slow and slow_cold
     - 297 ns (slow)
     -
     - 319 ns (slow_cold)
     - settling, slow and slow_cold only
   * - Output common mode after power-up
     - at most 50 mV
     - 2.5 mV (slow)
     - 14.1 mV (typ)
     - 28.0 mV (fast)
     - startup
   * - Analog supply power in operation
     - at most 200 uW at typ
     - 114.0 uW (slow_cold)
     - 133.3 uW (typ)
     - 148.5 uW (fast)
     - startup

The output common-mode error is largest at fast, where the supply is 1.32 V
and the outputs have the most headroom. At the slow corners, where the
-6 dBFS swing leaves the least room at 1.08 V, it is 6.6 mV or less. The
power at the hottest fast case is under Integration.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Bench, netlist
   * - Comparator decision time at 1 mV, worse direction
     - at most 20 ns at slow and slow_cold (stretch 10 ns)
     - 5.29 ns (slow_cold)
     - 5.33 ns (typ)
     - 5.56 ns (fast)
     - comparator_delay, extracted; typ and fast from an earlier run of
       the same layout
   * - Comparator decision time, BIT rising and falling
     -
     - 4.98 and 5.29 ns (slow_cold)
     - 5.10 and 5.33 ns (typ)
     - 5.41 and 5.56 ns (fast)
     - comparator_delay, extracted; typ and fast from an earlier run of
       the same layout
   * - Comparator offset, sigma of 30 samples
     - at most 8 mV
     - 2.24 mV (slow_cold, fast)
     - 2.26 mV (typ)
     - 2.31 mV (slow)
     - comparator_offset, extracted; slow, slow_cold and fast from an
       earlier run of the same layout
   * - Second OTA phase margin
     - at least 45 deg
     - 74.4 (fast)
     - 80.0 (typ)
     - 104.1 (slow_cold)
     - ota2_loop, schematic
   * - Second OTA common-mode phase margin
     - at least 45 deg
     - 58.1 (fast)
     - 60.6 (typ)
     - 79.5 (slow_cold)
     - ota2_loop, schematic

First OTA
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Bench, netlist
   * - DC gain under integrator load, summing nodes at 0.85 V
     - at least 60 dB
     - 68.1 dB (slow)
     - 72.8 dB (typ)
     - 77.8 dB (fast)
     - ota1_loop, extracted
   * - DC gain over the summing-node range, 0.80 to 0.87 V
     - at least 63 dB (own row)
     - 67.4 dB (slow, 0.87 V)
     - 72.4 dB (typ, 0.87 V)
     - 79.0 dB (fast, 0.80 V)
     - ota1_loop, extracted
   * - Phase margin over the summing-node range
     - at least 60 deg (own row 63)
     - 70.2 (fast, 0.87 V)
     - 71.6 (typ, 0.87 V)
     - 76.1 (slow_cold, 0.80 V)
     - ota1_loop, extracted
   * - Common-mode phase margin over the summing-node range
     - at least 45 deg (own row 50)
     - 58.3 (fast, 0.80 V)
     - 61.5 (typ, 0.80 V)
     - 65.9 (slow_cold, 0.87 V)
     - ota1_loop, extracted
   * - Unity gain under integrator load, 0.85 V
     -
     - 2.76 MHz (slow)
     - 3.59 MHz (typ)
     - 4.59 MHz (fast)
     - ota1_loop, extracted
   * - Supply current with its 5 uA bias branch
     -
     - 71.4 uA (slow_cold)
     - 73.6 uA (typ)
     - 74.2 uA (fast)
     - ota1_loop, extracted
   * - In-band noise, flicker + sampled thermal + kT/C (.noise estimate)
     -
     - 5.86e-11 V2 (fast)
     - 7.03e-11 V2 (typ)
     - 8.58e-11 V2 (slow)
     - ota1_noise, extracted

ota1_loop loads the OTA with the circuit of the integration phase, which is
the four input units with P2 closed, Ci1 as its cap_cmim and branch2. The
typ column of a figure over the summing-node range is the worst value at
typ. The common-mode margins come from a continuous stand-in for the
switched common-mode feedback (a behavioural source through an inductor in
ota1_loop) with the CMFB switches held in P2. With every gate held as in P1
the worst common-mode margin is 52.3 degrees and the worst phase margin 64.9
degrees (fast, 0.80 V, extracted ota1, a copy of the deck run outside the
configuration).

Model
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Bench
   * - SNDR, -6 dBFS 250 Hz tone, 1 kHz band, mean of 8 seeds (.noise estimate)
     - at least 80 dB
     - 85.3 dB (slow)
     - 86.2 dB (typ)
     - 87.0 dB (slow_cold)
     - model
   * - SNDR of the worst of the 8 seeds
     -
     - 84.7 dB (slow)
     - 85.5 dB (typ)
     - 86.4 dB (fast)
     - model
   * - Dynamic range, 1 kHz band, mean of 8 seeds (.noise estimate)
     - stretch 90 dB
     - 91.4 dB (slow)
     - 92.2 dB (typ)
     - 93.0 dB (fast)
     - model
   * - Model ones density at +0.25 FS and -0.5 FS
     - 0.605 to 0.645, 0.23 to 0.27
     -
     - 0.625, 0.250 (typ)
     -
     - model, typ only
   * - Model against transistors, ones density
     - at most 0.015
     -
     - 0.000, 0.000 (typ)
     -
     - model and modulator benches, typ only

Test-mode logic
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow corner
     - Fast corner
     - Bench
   * - Worst slack with 5 % derate
     - at least 0 ns
     - 0.346 ns
     - 0.115 ns
     - flow, routed layout with RC extracted at nominal [#rc]_
   * - Routing and DRC violations
     - 0
     - 0 [#drc]_
     -
     - flow [#lvs]_
   * - Self-test count difference B - A
     - 12 to 20
     - 16 (typ)
     -
     - selftest, transistors with the logic in d_cosim, typ only

The flow times the slow corner with sg13g2_stdcell_slow_1p08V_125C and the
fast corner with sg13g2_stdcell_fast_1p32V_m40C.

.. [#rc] Both corners are timed on one nominal-RC SPEF, because the
   platform has one RCX rules file (signoff/pending, flow_nominal_rc).
.. [#drc] The flow's 15 density and fill DRC items are printed apart and
   are not counted, because they are chip-level rules (signoff/pending,
   flow_density_rules).
.. [#lvs] The logic has no LVS, because the flow's make lvs fails as
   installed (signoff/pending, flow_no_lvs).

Integration
-----------

A chip that places JACMOD must drive its pins as described here, give it a
clock within the stated limits, read DOUT on the rising edge and follow it
with a decimation filter. Each figure names its run. The integration runs
are in integration/integration.toml and run outside sign-off (design notes,
Integration runs).

The integration runs quoted here (power-hot, overload and references) were
last run with the schematic ota1 and the previous layout of the comparator.
They were not rerun with the extracted ota1 or the redrawn comparator.

Supplies and power
~~~~~~~~~~~~~~~~~~

VDDA must stay within 1.08 to 1.32 V. The benches drive it through 1 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Analog supply power at ff, 1.32 V, 85 C (fast passives)
     - 154.6 uW (VDDA current 117.1 uA)
     - startup at fast with temp=85 (``make power-hot``), transistors with
       the schematic ota1
   * - Output common mode after power-up at the same case
     - 28.4 mV
     - same run

The specification's limit of 200 uW applies at typ (133.3 uW with the
extracted ota1, Results). In the earlier circuit the hottest fast case drew
the most of every case run, 154.6 uW against 147.9 uW at the fast corner
(-20 C). With the extracted ota1 the fast corner gives 148.5 uW, and the
hot case has not been run on this circuit.

References, VCM and bias
~~~~~~~~~~~~~~~~~~~~~~~~

Each of VREFP, VREFN and VCM must come from a source of 100 ohm or less,
with 10 pF at the pin, as every whole-circuit bench drives them. VREFP also
sets the summing-node level VCMI of both integrators. The references
deliver charge in every P2 (the DAC) and VREFP also in every P1 (the top
plates), so they carry fast pulses with a small average. The run below is
the references bench at +0.25 FS (transistors, average over 16 clocks after
8); a positive current flows out of the source into the part.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - VREFP, average current out of the source
     - 0.276 uA
     - 0.285 uA
     - 0.249 uA
   * - VREFP, charge a clock
     - 0.540 pC
     - 0.556 pC
     - 0.486 pC
   * - VREFN, average current into the source
     - 0.279 uA
     - 0.311 uA
     - 0.254 uA
   * - VREFN, charge a clock
     - 0.546 pC
     - 0.607 pC
     - 0.495 pC
   * - VCM, average current out of the source
     - 0.11 nA
     - 0.02 nA
     - 0.26 nA
   * - Largest current through the 100 ohm, VREFP and VREFN
     - 0.202, 0.206 mA
     - 0.183, 0.182 mA
     - 0.225, 0.236 mA
   * - Largest pin movement, VREFP, VREFN and VCM
     - 20.2, 20.6, 0.28 mV
     - 18.3, 18.2, 0.19 mV
     - 22.5, 23.6, 0.41 mV
   * - VINP and VINN, average current out of the source
     - 3.7, 1.9 nA
     - -28.2, 44.2 nA
     - -26.4, 32.3 nA

The pin movement is the largest step of the pin away from its source level,
the drop across the 100 ohm at the largest current. The ones densities of
the modulator benches are taken with this drive. The averages hold for
+0.25 FS and move with the input, because the DAC charge follows the ones
density.

IBIAS takes 5 uA from a high-impedance source (the benches use 10 Mohm and
2 pF). The pin sits at 0.55 to 0.72 V over the corners.

Input
~~~~~

Each input samples onto Cs1 = 2 pF (four 0.5 pF units of input_unit) in P1,
through an input gate of 7.33 kohm or less at slow_cold (switch_ron). With
the 1 kohm source of the benches the sampling time constant is about 6 ns
against a P1 of about 970 ns. In P2 the same capacitors carry the DAC level,
so each clock the source must recharge Cs1 from the last DAC level to the
input. The average input current is close to zero, because the ones density
follows the input (at most 44 nA over typ, slow and fast in the references bench). The input common mode must lie from 0.60 to
0.65 V (Operating conditions).

Clock
~~~~~

CLK is 512 kHz at VDDA levels. P1, the comparator decision and the input
sampling, runs while CLK is high, and P2, the charge transfer into the
integrators, while CLK is low. phase_gen makes its own non-overlap (2.41 ns
at fast to 5.26 ns at slow, phases) and the delayed phases, and P2 closes
about 10 ns after the falling edge at slow.

.. list-table::
   :header-rows: 1

   * - Need
     - Value
     - Basis
   * - Frequency
     - 512 kHz
     - OSR 256 for the 1 kHz band
   * - Duty cycle
     - 40 to 60 %
     - each phase then lasts at least 781 ns, about twice the 400 ns of the
       settling row and more than twice the slowest settling measured
       (319 ns, settling at slow_cold); only 50 % was simulated
   * - Rise and fall time
     - 1 ns through 50 ohm
     - the edges of every whole-circuit bench; slower edges were not run
   * - Jitter, white, rms
     - at most 10 ns (estimate)
     - see below

The jitter figure is an estimate from the usual argument for a sampled
input, not a run. The first integrator samples the input once a clock, so a
timing error dt gives an error of the input's slope times dt. For a
full-scale sine at the band edge (1 kHz) and white jitter of rms sigma, the
error power relative to the tone is (2 pi f sigma)^2, spread evenly up to
fs/2, so only 1/OSR of it falls in the band:

  SNR_jitter = -20 log10(2 pi f sigma) + 10 log10(OSR)

10 ns rms gives 108 dB, about 28 dB under the noise of the 80 dB target,
and 80 ns rms would give 90 dB. The DAC charge is set by the reference
levels, not by the time, so jitter does not enter through the feedback.

DOUT timing
~~~~~~~~~~~

DOUT changes after the falling CLK edge and holds for a whole clock, so a
receiver samples it on the rising edge, half a period away. The delay below
runs from CLK falling through VDDA/2 at the pin to DOUT crossing VDDA/2 into
1 pF, over every change of DOUT in the last 16 of 24 clocks of the
references bench (transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK falling to DOUT
   * - typ
     - 1.35 to 1.45 ns (12 changes)
   * - slow
     - 2.10 to 2.25 ns (11 changes)
   * - fast
     - 0.91 to 0.97 ns (7 changes)

Decimation
~~~~~~~~~~

DOUT is the 512 kHz single-bit stream. A decimation filter must follow,
outside JACMOD, to remove the shaped quantization noise above 1 kHz and
lower the rate. For this second-order loop the first stage must be at least
third order, for example a third-order CIC decimating by 32 (to 16 kHz)
followed by half-band FIR stages that halve the rate down to 4 kHz, with the
band edge set by the last stage. Every SNDR and dynamic-range figure in this
datasheet assumes an ideal band limit at 1 kHz: the spectrum counts the bins
up to 1 kHz and nothing above, so the filter's own noise, ripple and alias
rejection come on top.

Overload
~~~~~~~~

The overload run holds the input at 1.0 FS (0.5 V differential) for 64
clocks and then steps it to +0.25 FS, on transistors at slow_cold (overload
of integration/integration.toml, ``make overload``, the previous layout of
the comparator extracted, ota1 and every other cell schematic). The
recovery count is the number of clocks from the step to the first clock
from which every window of 16 clocks holds 10 +/- 1 ones, the +0.25 FS
density of 0.625 (python/jacmod/recovery.py).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
   * - Ones in the 64 clocks at 1.0 FS
     - 61
   * - Clocks from the step to the +0.25 FS density (recovery_clocks)
     - 0
   * - Ones density over the 128 clocks after the step
     - 0.633

The 16-clock window is coarse for a fast recovery. The stream holds eight
ones in a row after the step, while the integrators unwind, and from clock
72 on it alternates as at +0.25 FS. The first window after the step holds 11
ones, within 10 +/- 1, so the count reads 0. The run took 684 s on one
thread with one tight rerun of two clocks.

Model predictions
~~~~~~~~~~~~~~~~~

The model bench sweeps a 250 Hz tone from -100 to +1 dBFS at every corner,
eight seeds a level (parameters fitted to the extracted ota1 and comparator,
.noise estimates, ideal band limit at 1 kHz).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Peak SNDR, at its level
     - 88.5 dB, -3 dBFS
     - 89.3 dB, -1.5 dBFS
     - 89.7 dB, -3 dBFS
     - 89.1 dB, -3 dBFS
   * - Largest stable input (largest_stable_input_dbfs)
     - -1 dBFS
     - -1 dBFS
     - -1 dBFS
     - -1 dBFS
   * - Overload recovery, worst and mean of 8 seeds (clocks)
     - 1, 0.13
     - 7, 1.00
     - 1, 0.13
     - 0, 0

The largest stable input is the highest level of the sweep, walking up from
the SNDR peak, before a level falls more than 6 dB under the peak (0.5 dB
steps near full scale). Above it the SNDR collapses (70 dB at -0.5 dBFS,
52 dB at 0 dBFS at typ), so the input must stay at or under -1 dBFS
(0.445 V differential). The overload run holds 1.0 FS for 64 clocks between
two stretches at 0 FS, and recovery is the number of clocks until every
window of 16 bits holds 7 to 9 ones again.

.. image:: model_sndr_amplitude.png
   :alt: model SNDR against input amplitude at the four corners

Spectrum
--------

The -6 dBFS spectrum of the model's worst seed at typ and at slow, the
corner with the lowest SNDR, from 2^18 clocks with a 4-term Blackman-Harris
window (model bench, parameters fitted to the extracted ota1 and
comparator). Noise in the band is counted in every bin from 9.8 Hz, the
first clear of the window's DC lobe, to 1 kHz, and no bin is filled.

.. image:: model_spectrum.png
   :alt: model spectrum of the worst seed at typ and slow

Decision time
-------------

comparator_sweep sets the latch DC current Idc and measures the decision
time, from RST falling to OUTP at VDDA/2, at several input differences. It
runs at typ on the schematic and on the extracted comparator
(``make comparator-sweep``). The time falls as 1/Idc, and a tenfold larger
input saves only a constant. At 1 mV and 4.11 uA of Idc the schematic decides
in 3.08 ns and the extracted cell in 3.94 ns. The dotted lines are the
prediction from the latch's three transient phases with each run's own latch
capacitance (11.6 fF schematic, 15.7 fF extracted). The decision time of the
rows, to BIT behind the decision logic, is in the Blocks table.

.. image:: comparator_sweep.png
   :alt: decision time against 1/Idc and input, schematic and extracted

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

The comparator, ota1 and the test-mode logic are laid out. Every other
block is estimated from its schematic netlist (``make area-estimate``, run
on the current netlists): the cap_cmim plate area times 1.3 for the plate
enclosure and spacing, plus twice each transistor's gate area (W times L)
and 33 um2 a transistor for contacts, spacing, wells and ties. The 33 um2
is what the drawn comparator needs beyond twice its gate area (12 devices
with 43.1 um2 of gate in 486 um2). Wiring between the analog blocks is
taken as 15 % of their area.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - comparator
     - 486 (20.0 um by 24.3 um)
     - drawn layout (comparator.area_um2, signoff/comparator.toml)
   * - ota1
     - 18,620 (100.0 um by 186.2 um)
     - drawn layout (ota1.area_um2, signoff/ota1.toml)
   * - test-mode logic
     - 14,400 (120 um by 120 um)
     - routed block from the flow bench: 3,972 um2 of placed standard
       cells (fill left out) in a core of 6,024 um2, inside the power ring
   * - four input units with Ci1
     - 13,650, estimate
     - 7,950 um2 of cap_cmim, 96 transistors with 58.6 um2 of gate
   * - ota2
     - 3,640, estimate
     - 1,568 um2 of cap_cmim, 32 transistors with 267 um2 of gate
   * - branch2 with Ci2
     - 1,960, estimate
     - 986 um2 of cap_cmim, 20 transistors with 5.5 um2 of gate
   * - bias
     - 670, estimate
     - 8 transistors with 200 um2 of gate
   * - phase_gen
     - 1,740, estimate
     - 50 transistors with 36.7 um2 of gate
   * - decision_logic
     - 3,590, estimate
     - 106 transistors with 29.6 um2 of gate
   * - wiring between analog blocks
     - 6,650, estimate
     - 15 % of the analog rows above
   * - total
     - 65,400, estimate
     - sum of the rows above

The total is an estimate until the rest of the analog core is drawn. The
same method gives 13,350 um2 for ota1 against the 18,620 um2 it takes as
drawn, because its layout keeps the Miller and CMFB capacitors beside the
devices and its wide PMOS are split into fingers of at most 12.5 um (design
notes, Drawn first OTA). The estimated rows may therefore be low by a
similar share. The logic block counts with its routed outline, because it
is delivered as routed. Its standard cells alone take 3,972 um2, so a
denser placement beside the analog core would save most of the difference.

.. image:: comparator_layout.png
   :alt: comparator layout

.. image:: ota1_layout.png
   :alt: ota1 layout
