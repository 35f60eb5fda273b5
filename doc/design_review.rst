Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the specification and the plan. A second reading of the plan and the
specification later added the input common-mode case (C1). Each finding below
held when it was checked against the kit, and the plan carries its fix. The
last column says which run covers the finding and whether that run has been
made yet.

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
     - switch_ron at slow_cold (run). integrator1_settling at slow and
       slow_cold (runs in CI).
   * - R2
     - A 60 um^2 PMOS input pair gives 9.9e-11 V^2 of flicker noise from 8 Hz
       to 1 kHz against a 1.2e-11 V^2 line.
     - costs margin
     - NMOS input pairs of about 100 um^2 a device at L near 2 um, long loads,
       flicker line 3.2e-11 V^2, total 1.0e-10 V^2.
     - ota1_noise at typical (run). The sndr row on the model (not built yet).
   * - R3
     - A two-pole loop at 60 degrees settles to 0.1% in 8.35/wc, not 7/wc, so
       the plan's 4.5 MHz loop used the whole 400 ns.
     - costs margin
     - Budget 8.4/wc with wc of at least 2 pi 5.5 MHz at both slow corners,
       65 degrees by design, transfer and slewing within 80 ns.
     - settling at typical (run); at slow and slow_cold in CI.
   * - R4
     - At -6 dBFS the first integrator output reaches 0.95 V a side at
       1.08 V, leaving 0.03 V above a 0.1 V saturation voltage.
     - costs margin
     - Output common-mode error budgeted at 20 mV, output devices at 60 mV
       saturation voltage or less at ss and 85 C, gain fitted out to 0.40 V a
       side.
     - ota1_swing at typical (run). The model's gain fit (not built yet).
   * - R5
     - A 272-clock transistor run was estimated at 14 to 55 minutes, so ten
       long runs took two waves on 8 cores.
     - costs margin, may block CI
     - At most 20 minutes a whole-circuit run on one thread, startup at 40
       clocks, circuit faults aimed at block benches.
     - Seconds per clock measured on the modulator bench (design notes).
   * - R6
     - TEST high while VDDD rises leaves the controller anywhere, possibly
       holding PASS.
     - costs margin (test escape)
     - A run starts only on a synchronized rising edge of TEST, and TEST must
       be low during power-up.
     - Logic bench case (not built yet).
   * - R7
     - The test selects change a few hundred ps after CLK falls while P1D is
       still closed, so one sample mixes VCM and a reference.
     - cosmetic
     - decision_logic passes HOLD and UNIT through a latch transparent only
       during P2.
     - selftest run (not built yet). The latch is in decision_logic.
   * - R8
     - Both latch outputs rise to the diode voltage (0.6 to 0.68 V at
       slow_cold) before resolving, above a NOR threshold, so the SR latch
       sees S = R = 1 and DOUT glitches.
     - cosmetic
     - Inverters with a threshold above the diode voltage before the SR
       latch, and DOUT from a flip-flop on the falling clock edge.
     - comparator_delay prints dout_glitches (run at typical; slow_cold in
       CI).
   * - C1
     - Charge conservation puts the first summing nodes at
       VCMI + 0.6 V - Vicm. A legal pin input of VINP = 0.6 V and
       VINN = 0.35 V (Vicm = 0.475 V) lifts them to 0.975 V, where the input
       pair has about 55 mV of Vds at 1.08 V.
     - blocks a requirement for inputs off VCM
     - The datasheet states the input common-mode range apart from the pin
       range, and ota1_loop is run at the summing-node voltages of both ends
       of that range.
     - ota1_loop with vsum at the two ends, slow and slow_cold (see the
       design notes for the range found).
