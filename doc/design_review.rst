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
       39.7 uA. settling (run): 264 ns at slow, 234 ns at slow_cold.
   * - R2
     - A 60 um^2 PMOS input pair gives 9.9e-11 V^2 of flicker noise from 8 Hz
       to 1 kHz against a 1.2e-11 V^2 line.
     - costs margin
     - NMOS input pairs of about 100 um^2 a device at L near 2 um, long loads,
       flicker line 3.2e-11 V^2, total 1.0e-10 V^2.
     - ota1_noise at typical (run): flicker 9.2e-11 V^2 and sampled thermal
       7.9e-11 V^2, both over their lines and listed as open. The sndr row
       on the model (not built yet).
   * - R3
     - A two-pole loop at 60 degrees settles to 0.1% in 8.35/wc, not 7/wc, so
       the first 4.5 MHz loop used the whole 400 ns.
     - costs margin
     - Budget 8.4/wc with wc of at least 2 pi 5.5 MHz at both slow corners,
       65 degrees by design, transfer and slewing within 80 ns.
     - settling (run): 86 ns at typ, 264 ns at slow, 234 ns at slow_cold.
       ota1_loop gives 5.9 MHz of unity gain at slow.
   * - R4
     - At -6 dBFS the first integrator output reaches 0.95 V a side at
       1.08 V, leaving 0.03 V above a 0.1 V saturation voltage.
     - costs margin
     - Output common-mode error budgeted at 20 mV, output devices at 60 mV
       saturation voltage or less at ss and 85 C, gain fitted out to 0.40 V a
       side.
     - ota1_swing at typical (run): 67.0 dB at 0.40 V a side. The output
       devices reach 142 and 152 mV of saturation voltage at slow, not 60 mV
       (design notes). The model's gain fit (not built yet).
   * - R5
     - A 272-clock transistor run was estimated at 14 to 55 minutes, so ten
       long runs took two waves on 8 cores.
     - costs margin, may block CI
     - At most 20 minutes a whole-circuit run on one thread, startup at 40
       clocks, circuit faults aimed at block benches.
     - Seconds per clock measured on the modulator bench: 6.1 to 7.0 s over
       the corners in a whole sign-off run, over the budget and listed as
       open.
       reltol=3e-4 ran 25 % faster but stopped the modulator at fast and
       startup at slow_cold (design notes, Simulation cost).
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
     - The latch is in decision_logic, and P2 rises only after P1D has
       fallen (phases, nonoverlap_ns). The selftest run is not built yet.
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
       ota1_gain_input_cm and ota1_phase_margin_input_cm run ota1_loop with
       the summing nodes at 0.80 and 0.85 V at every corner. A range centred
       on VCM (0.55 to 0.65 V) fails at slow (49.9 dB at 0.90 V).
