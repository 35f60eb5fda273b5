Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who
saw only the specification and the architecture. Each finding below held
when it was checked against the kit, and the architecture carries its fix.
The input common-mode case (C1) did not come from the review. It was found
during the work on the first cut and is kept in the same table. The last
column says which run covers the finding and whether that run has been made
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Settling at slow_cold (ss, -20 C, 1.08 V) with NMOS-only top-plate and
       VREFN gates: about 0.08 V of overdrive, a summing node lifted past
       cut-off by charge sharing, and 1 pC through a gate carrying 10 to 13 uA.
       Cs2 sampling and the CMFB also pass mid-rail.
     - blocks a requirement
     - Every switch is a transmission gate. The summing nodes sit at
       VCMI = VREFP = 0.85 V, where the PMOS half has about 0.25 V of
       overdrive. Charge-path gates carry at least 30 uA at slow_cold, and
       mid-rail gates use the longer L with the lower Vt.
     - switch_ron at slow_cold (run): the weakest charge-path gate carries
       39.7 uA, and 34.1 uA at the crossing ss, -20 C, 1.32 V. settling
       (run, extracted ota1): 297 ns at slow, 319 ns at slow_cold.
   * - R2
     - A 60 um^2 PMOS input pair gives 9.9e-11 V^2 of flicker noise from 8 Hz
       to 1 kHz against a 1.2e-11 V^2 line.
     - costs margin
     - NMOS input pairs of about 100 um^2 a device at L near 2 um, long loads,
       flicker line 3.2e-11 V^2, total 1.0e-10 V^2.
     - ota1_noise at every corner (run, extracted ota1): flicker
       2.0e-11 V^2 at slow, within its line, sampled thermal 2.7e-11 V^2 at
       slow, over its line and listed as open, total 8.6e-11 V^2. The sndr
       row on the model (run, extracted ota1 and comparator): 85.3 dB at
       slow, the worst corner, against 80 dB (.noise estimate).
   * - R3
     - A two-pole loop at 60 degrees settles to 0.1% in 8.35/wc, not 7/wc, so
       the first 4.5 MHz loop used the whole 400 ns.
     - costs margin
     - Budget 8.4/wc with wc of at least 2 pi 5.5 MHz at both slow corners,
       65 degrees by design, transfer and slewing within 80 ns.
     - settling (run, extracted ota1): 297 ns at slow, 319 ns at
       slow_cold. ota1_loop gives 2.76 MHz of unity gain at slow, under the
       budget and listed as open.
   * - R4
     - At -6 dBFS the first integrator output reaches 0.95 V a side at
       1.08 V, leaving 0.03 V above a 0.1 V saturation voltage.
     - costs margin
     - Output common-mode error budgeted at 20 mV, output devices at 60 mV
       saturation voltage or less at ss and 85 C, gain fitted out to 0.40 V a
       side.
     - ota1_swing at every corner (run, extracted ota1): 70.3 dB at 0.40 V
       a side at typ, 55.3 dB at slow. Saturation voltages of 60 mV cannot
       be had in weak inversion, so the budget became at least 50 dB at the
       -6 dBFS peak: 63.3 dB at 0.35 V at slow. The output common mode after
       power-up is 6.6 mV or less at the slow corners (startup). The model
       fits the gain out to 0.40 V a side (run).
   * - R5
     - A 272-clock transistor run was estimated at 14 to 55 minutes, so ten
       long runs took two waves on 8 cores.
     - costs margin, may block CI
     - At most 20 minutes a whole-circuit run on one thread, startup at 40
       clocks, circuit faults aimed at block benches.
     - Seconds per clock measured on the modulator bench: 8.1 to 9.3 s over
       the corners in a whole sign-off run (6.1 to 7.0 s with the first cut).
       reltol=3e-4 ran 25 % faster but stopped the modulator at fast and
       startup at slow_cold. The two modulator benches now run in segments
       with trtol=1 alone and tight reruns after a stop (design notes,
       Segmented transient). With the second-cut ota1 that gave 3.7 to 4.1 s
       a clock, 17 to 19 minutes a run. With both drawn blocks extracted and
       about ten runs side by side on the 8-core machine a run took 43 to 47
       minutes (9.5 to 10.4 s a clock), about twice what a quieter machine
       gives, and the selftest run, which cannot be cut, 2978 s.
   * - R6
     - TEST high while VDDD rises leaves the controller anywhere, possibly
       holding PASS.
     - costs margin (test escape)
     - A run starts only on a synchronized rising edge of TEST, and TEST must
       be low during power-up.
     - Logic bench (run): power-up with TEST high and every register
       unknown, TEST pulsed low, then a clean frame. failures = 0.
   * - R7
     - The test selects change a few hundred ps after CLK falls while P1D is
       still closed, so one sample mixes VCM and a reference.
     - cosmetic
     - decision_logic passes HOLD and UNIT through a latch transparent only
       during P2.
     - The latch is in decision_logic, and P2 rises only after P1D has
       fallen (phases, nonoverlap_ns). The selftest run on transistors with
       the controller in d_cosim (run at typ, both drawn blocks extracted):
       A 64, B 80, PASS.
   * - R8
     - Both latch outputs rise to the diode voltage (0.6 to 0.68 V at
       slow_cold) before resolving, above a NOR threshold, so the SR latch
       sees S = R = 1 and DOUT glitches.
     - cosmetic
     - Inverters with a threshold above the diode voltage before the SR
       latch, and DOUT from a flip-flop on the falling clock edge.
     - comparator_delay (run): no DOUT glitch at any corner. The latch
       common level is only 0.30 to 0.39 V, well under the inverter trip
       points of 0.58 V and up.
   * - C1
     - Charge conservation puts the first summing nodes at
       VCMI + 0.6 V - Vicm. A legal pin input of VINP = 0.6 V and
       VINN = 0.35 V (Vicm = 0.475 V) lifts them to 0.975 V, where the input
       pair has about 55 mV of Vds at 1.08 V.
     - blocks a requirement for inputs off VCM
     - The datasheet states the input common-mode range apart from the pin
       range, and ota1_loop is run at the summing-node voltages of both ends
       of that range.
     - The datasheet states 0.60 to 0.65 V of input common mode. Own rows
       ota1_gain_input_cm, ota1_phase_margin_input_cm and
       ota1_cm_phase_margin_input_cm run ota1_loop with the summing nodes at
       0.80, 0.825, 0.85 and 0.87 V at every corner (67.4 dB at slow and
       0.87 V, extracted ota1). A range centred on VCM (0.55 to 0.65 V)
       failed at slow with the first cut (49.9 dB at 0.90 V).

First cut
---------

The first cut on transistors was read again as a designer reads netlists and
benches, run from a clean clone and tried as a new user would. Each finding
below has its failing case, and its fix is in the cells and benches now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The modulator stopped with "timestep too small" and NaN on every node
       at fast and slow_cold, modulator_negative at typ and startup at fast
       and slow_cold. A Newton iterate runs away on a logic node at a
       switching step, and ngspice 45 retries the step from the NaN iterate
       for OSDI devices.
     - blocks a requirement
     - A repeating PWL clock whose period starts in the quiet low phase, a
       wire load on every internal logic node (F2), trtol=1 and
       reltol=1e-4. A larger step limit and abstol/vntol changes saved at
       most 3 %, so the options stay.
     - Every whole-circuit bench at all four corners (design notes, Whole
       circuit), run with both drawn blocks extracted: modulator 160, 161,
       160 and 160 ones, modulator_negative 64, startup 2.5 to 28.0 mV, all
       completed. Seconds per clock in the design notes, still over the
       4.4 s budget.
   * - F2
     - Internal nodes of phase_gen, the stack nodes of decision_logic and the
       comparator's DP, DN and TAIL carried only junction capacitance.
     - costs margin
     - 2 fF on every internal node of phase_gen, decision_logic and bias,
       1 to 5 fF on those of ota2. The comparator and ota1 are drawn, so
       their nodes carry extracted capacitance (comparator DP 14.3 fF, DN
       14.2 fF, TAIL 5.7 fF; ota1 FP 104.9 fF, FN 109.0 fF).
     - tests/test_netlists.py (every internal net reaches two devices); the
       extracted comparator and ota1 in every whole-circuit run.
   * - F3
     - ota1 left the SNDR row 0.4 dB at slow (2.8e-10 V^2 in band), three
       quarters of the flicker from the weak-inversion loads, and a nulling
       resistor that spread the unity gain to 16 MHz at slow_cold.
     - costs margin
     - Second cut: pair 20/10, loads 240/6, Cc 1.7 pF, a nulling resistor whose gate follows a replica of the output stage (Rz gm5 1.7 to 2.4), the ((Cs + Cp)/Cs)^2 factor replaced by 1 after a derivation. Start-up detectors added after the larger loads slowed the power-up.
     - ota1_noise at every corner: with the second cut 83.1 dB estimated at
       slow (1.52e-10 V^2); the current ota1 (G1 below), extracted, gives
       85.6 dB (8.6e-11 V^2). Unity gain at slow is listed as open.
   * - F4
     - startup measured its windows without checking that the transient
       reached them, and comparator_delay printed a negative glitch count
       for a missing or stuck DOUT.
     - costs margin (false pass)
     - startup checks its end time first. comparator_delay checks that BIT
       and DOUT read 0, 1, 1, 0 in the four clocks.
     - A startup cut at 60 us and a DOUT tied to ground each stopped their
       bench with exit code 1 and no figure (design notes).
   * - F5
     - settling drove the comparator inputs of decision_logic from sources
       through 1 kohm, so the first integrator's DAC drive and the second
       integrator's load were not the circuit's.
     - costs margin
     - The extracted comparator and decision_logic are in the bench, BIT
       starts at 0 and the second integrator is preset so that BIT stays 0.
       The bench stops without a figure if BIT is 1 or the step is not 0.5 V.
     - settling at slow and slow_cold, the corners of its row: 297 ns and
       319 ns with the extracted ota1.
   * - F6
     - decision_logic's select sequencing was shown only by a side run, so no
       run showed it and no fault could be aimed at it.
     - costs margin
     - benches/decision_logic.sp with its own row select_errors (at most 0,
       every corner).
     - decision_logic: 0 errors at every corner and crossing; the planted
       fault (SIN gated by P1) gives 18.
   * - F7
     - Every .sch was typed out by a script through one library, a grid of
       labelled devices, and a test forbade editing it.
     - cosmetic
     - Scripts, library and test retired; ota1, ota2, the comparator,
       input_unit, branch2 and bias redrawn, each netlist compared device by
       device with the old one. phase_gen and decision_logic, regular gate
       netlists, keep their label grids.
     - make netlists, tests/test_netlists.py; the comparisons in the design
       failures (Schematics written by a generator).
   * - F8
     - ota1 gave 61.4 dB at slow with the pair 15 mV from triode, under 60 dB
       above 0.857 V on the summing nodes.
     - blocks a requirement for inputs off VCM
     - The 20/10 pair and 240/6 loads leave the pair out of triode at slow, and the own gain row now asks for 63 dB.
     - Own rows ota1_gain_input_cm (at least 63 dB) and
       ota1_phase_margin_input_cm, now over 0.80 to 0.87 V: 67.4 dB at slow
       and 0.87 V (extracted ota1, G3).

Signed-off design
-----------------

The design that ends in SIGNOFF PASS was read again as a designer reads
netlists, layouts and benches, rerun from a clean clone and tried as a new
user and a customer would. No locked row fails. Each finding below has its
failing case, its fix and the run or test that covers it. A finding that is
still open names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ota1's sampled thermal noise is 6.7e-11 V^2 at typ and 7.6e-11 V^2
       at slow against a 2.5e-11 V^2 line, and the in-band total
       1.52e-10 V^2 at slow, because the loads M3 and M4 run in weak
       inversion with their gates on the first-stage common mode.
     - costs margin
     - Loads in strong inversion from their own gate voltage, a real
       first-stage common-mode loop, the pair towards gm/Id 15 to 18; aim at
       1.0e-10 V^2 in band at slow.
     - ota1_noise at every corner (extracted ota1): 8.58e-11 V^2 in band at
       slow, 7.03e-11 at typ. The split by device group comes from
       ``make ota1-noise-split`` on the schematic. Sampled thermal
       2.72e-11 V^2 at slow stays 9 % over its line (signoff/pending,
       ota1_noise_budget).
   * - G2
     - Analog power is 174 uW at typ and 192 uW at fast, 71 uA of ota1's
       103 uA in the output stage that keeps the common-mode loop stable
       with the 1.6 pF of CX.
     - costs margin
     - With G1's first stage, no resistive averaging and an output stage
       near 2 x 17 uA; aim at 140 uW or less at typ.
     - startup at every corner, extracted ota1: 133.3 uW at typ and
       148.5 uW at fast; ota1 takes 73.6 uA (ota1_loop, typ, extracted),
       over its 45 uA line (signoff/pending, ota1_current_budget).
   * - G3
     - ota1 at slow gives 63.9, 60.3 and 55.9 dB with the summing nodes at
       0.85, 0.87 and 0.89 V, and the own row covers only 0.80 to 0.85 V.
       settling measures against the value at the end of the phase.
     - costs margin
     - Headroom for the pair, own rows over the whole summing-node range,
       and settling prints its static error against the ideal step.
     - Own rows ota1_gain_input_cm, ota1_phase_margin_input_cm and
       ota1_cm_phase_margin_input_cm at 0.80, 0.825, 0.85 and 0.87 V:
       67.4 dB at slow and 0.87 V (extracted ota1), and 66.0 dB at the
       crossing ff_hot_low with the summing nodes at 0.85 V. settling prints
       injection_step_mv (7.0 mV at slow) and static_error_pct (-0.22 % at
       slow).
   * - G4
     - ota1_loop at fast with the summing nodes at 0.80 V gives 45.7 degrees
       of common-mode margin against 45, while the datasheet quoted 49.3
       (0.85 V only).
     - costs margin
     - At least 50 degrees over the summing-node range at every corner; the
       datasheet quotes the worst figure with its condition.
     - Own row ota1_cm_phase_margin_input_cm (at least 50 degrees): 58.3
       degrees at fast and 0.80 V on the extracted ota1, the figure the
       datasheet quotes.
   * - G5
     - The extracted comparator decides in 6.99 ns at slow against 4.35 ns
       on the schematic, 6.06 ns one way and 6.99 ns the other: 5.1 fF
       between the long OUTP and OUTN risers, and OUTP on both end
       diffusions of the latch strip.
     - costs margin
     - Latch and reset under the mirror outputs, short OUTP and OUTN 1.5 um
       or more apart with a VSSA shield, both outputs on shared inner
       diffusions, dummies on the latch and mirror strips; aim at 6 ns or
       less extracted at slow and slow_cold, directions within 10 %.
     - comparator_delay (jacmod.toml) on the redrawn, extracted cell: 5.09 /
       5.42 ns at slow and 4.98 / 5.29 ns at slow_cold (BIT rising /
       falling), within 6.5 % at every corner; decision_time in
       comparator.toml at slow and slow_cold.
   * - G6
     - The model bench runs 2^16 clocks and fills the in-band bins of 8 to
       31 Hz with the mean, so its SNDR reads about 1 dB high (83.6 dB at
       typ and 82.2 dB at slow on 2^20 clocks, against 84.6 and 83.3).
     - costs margin (figure reads high)
     - A record long enough to put the window's DC lobe under 10 Hz, every
       bin from there to 1 kHz counted, noise averaged over fixed seeds with
       the worst seed printed.
     - model bench at every corner: 2^18 clocks counted from 9.8 Hz, eight
       seeds, worst seed printed (85.3 dB mean and 84.7 dB worst seed at
       slow, extracted ota1 and comparator); python/jacmod/test_spectrum.py
       and test_model_bench.py.
   * - G7
     - The flow's 15 density and fill DRC items are left out of violations,
       both slack corners are timed on one nominal-RC SPEF and the logic has
       no LVS, while the README and datasheet printed "violations 0" and
       "extracted RC" without this.
     - cosmetic (unstated waivers)
     - A project row in signoff/pending for each, with its reason, and a
       footnote beside each figure in the README and the datasheet.
     - signoff/pending: flow_density_rules, flow_nominal_rc, flow_no_lvs.
       The datasheet's Test-mode logic table and the README's results carry
       the footnotes.
   * - G8
     - 16 of 59 hand mutants of the measurement code survive the tests, and
       the model agreement counts decisions 16 to 271 of the model against
       15 to 270 of the transistors.
     - costs margin (false pass)
     - Distinct values for every fitted parameter, a test of the model
       bench's run plan, a precision test of the restart values, one window
       of clocks on both sides.
     - python/jacmod/test_model_fit.py (every parameter from distinct
       inputs), test_model_bench.py (run plan with a stand-in model and
       ngspice), test_segmented.py (12-digit restart values, 79 and 80 clocks
       with interp) and test_bitstream.py (one window, decisions 15 to 270,
       on both sides).
   * - G9
     - Statements that were not true: a typical settling of 174 ns above its
       stated maximum of 155 ns; ``make comparator-sweep`` simulated the
       extracted cell (4.73 ns) while the plot and documents showed the
       schematic (3.59 ns); two readings of which half of the charge-path
       gates conducts; the notes said the whole-circuit benches never ran
       the extracted comparator; an SNDR claimed for the part; a Makefile
       that needed PYTHON_EXE; citations of documents that a clone does not
       hold; a set-up without the Python packages; notes that mixed design
       and history.
     - cosmetic (untrue statements)
     - Min, typ and max each name their corner; ``make comparator-sweep``
       runs both netlists and draws them side by side, and fails without a
       figure when an event is missing; the README states the conducting
       halves once (PMOS at 0.85 V, NMOS at VREFN); the datasheet gives SNDR
       as a model prediction; layout-png uses python3; citations by title and
       section; the README installs the packages; the notes describe the
       current design and doc/design_failures.rst keeps the history.
     - comparator_sweep at typ on both netlists (``make comparator-sweep``)
       and python/jacmod/test_comparator_sweep.py; switch_ron at slow_cold;
       the datasheet's Results tables.
   * - G10
     - The datasheet had no reference or VCM source impedance or load
       current, no input sampling capacitance, no clock duty, edge or jitter
       needs, no DOUT timing, no word on decimation, no overload recovery,
       no power at the hottest fast corner, min, typ and max without
       conditions, and a pin table with pins that jacmod_core lacks.
     - costs margin (integration)
     - The datasheet's Integration section, each figure from a named run,
       and the delivered top, jacmod in spice/jacmod.spice, with every pin
       of the table in its order and the test-mode logic as the flow's gate
       netlist.
     - references at typ, slow and fast and overload at slow_cold
       (integration/integration.toml, ``make overload``), startup at fast
       and 85 C (``make power-hot``), python/jacmod/test_recovery.py and
       test_overload.py; SNDR against amplitude, the largest stable input and
       the overload recovery on the model (model bench, every corner);
       tests/test_top.py, and the top bench at typ in sign-off (top_selects_idle) and at every corner by ``make top-check``.
