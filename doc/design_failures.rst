Design failures
===============

Each note below is one thing that went wrong while JACMOD was designed: what
was seen, its cause, and the fix that the current design carries. The design
itself is in the design notes (doc/design_notes.rst). The findings of the
reviews, with the runs that cover them, are in doc/design_review.rst.

Comparator
----------

Glitch counter read an extra edge
   The first DOUT glitch counter integrated abs(d DOUT/dt) in a behavioural
   source, and a clean run read one extra transition from integration error.
   Edges are counted on the saved waveform at 30 % and 70 % of VDDA, so a
   pulse that reaches either level counts.

Measures found no levels
   Measures in the control block cannot read .param values such as vdd, so
   the first comparator_delay found nothing. Levels come from v(vdda) and the
   windows from the measured reset edges.

Gear stopped a decision
   comparator_delay with method=gear stopped with "timestep too small" at ff,
   85 C and 1.08 V, 3.6 ns into a decision. A decoupling capacitor and a
   smaller gmin did not help. The default trapezoidal method with
   reltol=1e-4 runs at every corner and crossing.

Offset and sweep runs took minutes
   With the first, standard-cell decision_logic in the loop,
   comparator_offset took 18 s a sample and comparator_sweep 52 s, almost
   all in the operating points of the standard cells. Both benches load the
   comparator with 5 fF a side for the threshold inverter gates instead.

Latch capacitance measure failed at high bias
   The latch capacitance was first taken from the 0.05 to 0.15 V rise at
   every bias. At 10 and 20 uA the reset switches no longer hold the outputs
   under 0.05 V, and the measure failed. It is taken once, at 5 uA, between
   0.1 and 0.2 V.

Diode row shorted DP to DN
   The diode row was first placed 1.3 um from the left edge, like the input
   pair, so its DP strap would have run 0.04 um from the pair's DN strap. The
   row sits at 2.1 um, which also puts the diodes' DN straps on top of the
   pair's.

Schematic picture lost its wires
   The SVG that xschem exports lost every wire and label when converted with
   ImageMagick. rsvg-convert renders it completely.

Extracted comparator slower than the schematic
   The first drawn comparator decided in 6.99 ns at slow in comparator_delay,
   against 4.35 ns on the schematic without wire loads, and 6.06 ns in the
   other direction. Its latch outputs carried 9.0 and 9.6 fF of wiring, about
   5.1 fF of it coupling between long parallel OUTP and OUTN runs, which
   regeneration sees twice, and OUTP sat on both end diffusions of the latch.
   The redrawn cell puts the latch under the mirror outputs, keeps the outputs
   1.5 um apart with VSSA between them (0.82 fF of coupling) and gives each
   output one shared diffusion. It decides in 5.09 and 5.42 ns at slow.

Redrawn comparator lost the +1 mV decision
   The first redraw decided +1 mV low at slow and slow_cold, so
   comparator_delay printed no figure (at 3 mV it decided in 4.8 ns). OUTP
   rose 6 um on Metal3 and OUTN 3.6 um, and RST ran past the OUTP pin run, so
   OUTP carried about 0.45 fF more to ground and RST pulled it down harder
   when the reset opened. With 1 mV of input the differential current is 3 %
   of Idc, so a 3 % difference in node capacitance is worth about 1 mV of
   offset. The outputs now rise side by side to the same height, RST leaves
   between them, and the lower OUTN bus is one pitch longer at each end,
   which brings the nominal offset of the extracted cell to -0.01 mV.

Sweep plot showed the wrong netlist
   Once the comparator had its layout key, ``make comparator-sweep``
   simulated the extracted cell (4.73 ns at 1 mV) while the committed plot,
   its title and the documents showed the schematic (3.59 ns). The target
   now runs both netlists and draws them side by side, each named in the
   legend and the title, and the bench exits without figures when an event
   of any point is missing.

Phase generator and decision logic
----------------------------------

Standard cells made the whole circuit slow
   The first phase_gen and decision_logic were built from kit standard cells
   (332 and 188 PSP devices, 719 in the modulator). The whole-circuit deck
   took about 15 s a clock at typ, almost all in about 130 time points after
   each clock edge. Rebuilt from single devices (50 and 106, 355 in all), the
   cost fell to about 1.5 s a clock with default options.

Lag and non-overlap short at fast
   The first gate capacitors (2 um by 1.5 um) gave a lag of 1.40 ns and a
   non-overlap of 1.54 ns at fast. Both were made about 1.7 times larger, and
   the lag capacitor moved to 2.8 um to balance the margins.

Lag over its window at slow
   The 2 fF wire loads on every internal node pushed the lag at slow to
   5.03 ns, over its 5 ns window. The lag capacitor went back to 2.6 um,
   which gives 2.20 ns at fast and 4.77 ns at slow.

Slow DP and DN complements
   With the first select drivers the DP and DN complements took 1.04 ns to
   rise at slow. The PMOS of those NAND gates went from 5 um to 7 um.

MIM delay capacitors spread too far
   A starved stage into cap_cmim spread by a factor of 2.8 from fast to slow,
   because the capacitor's own corner moves with the process corner. MOS gate
   capacitors (2.0 to 2.1) meet the lag window at every corner, so a poly
   resistor (spread about 1.25) was not tried.

Input units, switches and bias
------------------------------

NMOS-only charge-path switches
   The plan had NMOS top-plate and VREFN switches. At slow_cold they had
   about 0.08 V of overdrive, and charge sharing lifted a summing node past
   cut-off (design review, R1). Every switch is a transmission gate, the
   summing nodes sit at 0.85 V, and switch_ron checks every gate at
   slow_cold.

Bias outputs ran high
   Without the NMOS cascodes the 1 uA leg saw 0.3 to 0.5 V more drain
   voltage than the diode, and the outputs ran 4 to 19 % high over the
   corners even at L = 4 um. NMOS cascodes hold the leg's drain at the
   diode's drain voltage.

P1D lag read long
   ngspice's default truncation error control (trtol = 7) put the P1D lag
   0.4 ns long at slow. The phases bench sets trtol = 0.5, which agrees with
   a 50 ps maximum step within 30 ps.

Phases bench out of memory
   A 20 ps maximum step over 4 us with every node saved took more than
   10 minutes and 1.4 GB. The bench saves only the phases and the supply.

Missing symbol gave a silent netlist
   xschem exits with code 10 and no message when a symbol is missing
   (inpin.sym for ipin.sym), and still writes the netlist without the pins.
   The netlist tests check the port connections of every instance in
   spice/.

Vectors lost between analyses
   In a .control block a vector made after one analysis is not visible after
   the next, and destroy removes plots, not vectors. switch_ron keeps the
   charge-path currents in variables between its operating points.

OTAs
----

First-cut ota1 noise and unity gain
   The first cut left the SNDR row 0.4 dB at slow (2.8e-10 V2 in band), with
   three quarters of the flicker from the weak-inversion loads, and its
   nulling resistor (a PMOS with its gate at VSSA) spread the unity gain to
   16 MHz at slow_cold. Its pair sat 15 mV from triode at slow, so the gain
   fell under 60 dB above 0.857 V on the summing nodes (design review, F3 and
   F8). The second cut has a 20/10 pair, 240/6 loads, 1.7 pF Miller
   capacitors and a nulling resistor that tracks 1/gm5. Compared device by
   device with the first cut, 29 of 45 devices are unchanged, and the
   differences are exactly the sizes and the added devices of the ota1
   table.

Noise referral over-counted
   ota1_noise multiplied the summing-node noise by ((Cs1 + Cp)/Cs1)^2, which
   belongs to a referral of the OTA's own input noise and over-counts the
   node noise by 1.21 with Cp = 0.2 pF. With that factor the slow total of
   the second cut read 1.68e-10 V2 (82.7 dB). The bench uses a factor of 1
   (design notes, Summing-node noise and Cs1).

Larger pair out of Vds
   A 40/10 pair with 120/4 loads left the pair 10 mV in triode at slow
   (54.8 dB), because the longer pair has a lower Vth and so a higher tail.
   A 20/10 pair (W/L 2) raises Vgs, and 240/6 loads (W/L 40) lower Vsg.

Sampled thermal noise from the nulling resistor
   With the tracking chain first sized for Rz gm5 of 4.7, the sampled
   thermal noise stayed at 1.0e-10 V2 at slow, because the first-stage noise
   current through Rz is amplified by gm5 Rz above the zero. Rz gm5 near 2
   brought it to 6e-11 V2.

Common-mode loop with large loads
   The 240/6 load gates put several picofarads on XCM, and the common-mode
   phase margin fell to 26 to 40 degrees (negative with 0.35 pF CX). CX of
   1.2 pF a side restores it, at some cost to the differential margin at
   fast, because CX loads FP for the differential signal.

Phase margin at fast
   With 56/0.5 output devices the fast corner gave 49 to 56 degrees. 72/0.5
   output devices (27 uA) and 1.7 pF Miller capacitors give 63.9.

Negative first-stage conductance
   With 1.75 % cross-coupling on the longer loads the gain at typ and fast
   changed sign (ota1_swing printed "argument out of range for db"), while
   ota1_loop still read 84 dB because it took the magnitude. MX is 2.5/6
   (about 1 %), and ota1_loop fails without a figure on a gain of the wrong
   sign. A first version of that check left the common-mode probe on, so
   its 1 A current swamped the differential reading and slow failed on the
   good design.

Slow start with the large loads
   The startup bench missed its row at slow_cold (316 mV of common-mode
   error, 2.0 mW) and gave 106 mV at slow. The supply ramp couples XCM upward
   through the gates of the 240/6 loads, which shuts them off, and MR alone
   pulls XCM down with a time constant of about 50 us. Diode clamps from XCM
   to FP and FN helped at slow but not at slow_cold, and leaked at ff, 85 C
   and 1.08 V (57.8 degrees of phase margin). The start-up detectors (MSP,
   MSN, MST) pull XCM down while FP or FN sits under the NMOS threshold, and
   the 0.3/4 MST keeps 64.6 degrees at ff_hot_low.

Pair wired for positive feedback
   The first netlist had M1 (INP) on the FP side that drives OUTN, and the
   loop-gain phase read -183 degrees at 1 kHz. M1 drains into FP, which
   drives M5 and OUTP.

Wide fingers shift the threshold
   A PMOS drawn as 200 um in two fingers of 100 um showed an absolute Vth of
   0.64 V against 0.36 V for the same width in twenty fingers. Every device
   has fingers of 5 um or less.

Pair out of Vds in the first cut
   A 50/2 pair, or 24/2 loads, left the pair 0.07 to 0.10 V of Vds at 85 C
   and 1.08 V, and the gain fell to 35 to 45 dB.

Low NMOS output resistance
   Sinks of 40/4 to 240/8 at 15 uA all showed 5 to 9 uS. Longer sinks do not
   help, so the gain comes from the cross-coupled pair in the first stage.

Nulling resistor too large when cold
   With a 2/0.5 triode at a fixed gate the zero fell near 10 MHz at slow_cold
   and the loop gain flattened between 2 and 20 MHz. The tracking nulling
   resistor of the second cut removes the spread.

Wide layout fingers broke the extracted ota1
   The first ota1 layout drew M5 and M6 as ten 30 um fingers and the loads
   as 24.5 um fingers, fewer and wider than the schematic's 5 um. LVS
   matched, but ota1_loop on the extracted cell stopped on a low-frequency
   gain of the wrong sign: FP sat 0.12 V lower at typ (0.756 V against
   0.878 V), because the kit's PMOS model carries far less current per um
   above a finger width of about 12.5 um, and the cross-coupled pair then
   turned the first-stage conductance negative. PMOS fingers are now at most
   12.5 um and the NMOS mirrors keep the schematic's 5 um, and the extracted
   figures agree with the schematic within 0.4 degree and 0.42 dB.

Benches read device names that extraction drops
   Once ota1 ran extracted, ota1_loop stopped on its read of the pair's gm
   (@n.xdut.xm1...), and ota1_noise on its per-group noise vectors, because
   Magic names the extracted fingers X0 to X146. ota1_loop now checks the
   first stage through its gain (FP - FN)/(INP - INN), which any netlist
   keeps, and the split by device group moved to ota1_noise_split, which
   runs on the schematic only (``make ota1-noise-split``).

Model bench lost an included file
   With ota1_noise split into a deck and an included circuit, the model bench
   failed at every corner: it copies each block deck into its run folder,
   where the relative .include no longer resolved. It now points a deck's
   relative includes at the deck's own folder, with tests for both cases.

Startup stopped at one crossing on the extracted cells
   startup at ss_cold_high (ss, 1.32 V, -20 C) stopped 3.2 us into the
   supply ramp with "timestep too small" on VDDA, with both drawn blocks
   extracted; the same crossing finishes with the schematic ota1 (29.4 mV,
   138.5 uW). It looks like the numerical stops that the first cut's
   whole-circuit runs met, here on the ramp, but that is not shown. The four
   locked corners finish, and this crossing, which runs outside CI, stays
   open in signoff/pending.

Resonance of the broken common-mode loop
   With CMG held (CMS to CMG broken), the first-stage common-mode network
   peaks near 110 kHz, 66 dB high at slow_cold. The closed loop has no such
   mode: a 1 uA, 200 ns common-mode kick at the outputs settles within 2 us
   without ringing at slow_cold and fast (a transient run by hand, not in
   CI). The benches fold the crossover phase instead of unwrapping it.

Diode and cross-coupled loads
   Loads made of a mirrored current source plus an equal diode and
   cross-coupled pair removed the common-mode RC network, but the output
   current depended on the difference of two mirrors (50 to 68 uA over the
   corners) and slow_cold found a dead operating point. That version was
   dropped.

Dead operating points
   Newton landed on dead states (IBN near -0.9 V) at slow_cold in the loop
   and noise benches. Node sets on CMS, CMG, IBN, the summing nodes, FP, FN
   and XCM fix it, and every bench checks its operating point and prints
   failing figures when it is off.

Second-cut ota1 noise, power and headroom
   The second cut met every locked row but its weak-inversion loads, with
   their gates at XCM, made 46 % of its noise, and its in-band total at slow
   was 1.52e-10 V2 (model dynamic range 89.9 dB). Its output stage drew
   71 uA to keep the common-mode loop through MR and CX stable, so the part
   took 174 uW at typ, and its pair sat 37 mV from triode at slow, so the
   gain fell to 55.9 dB with the summing nodes at 0.89 V (design review, G1
   to G4). Three attempts at its 4.12 MHz unity gain at slow (a fifth tail
   device with wider loads, 1.5 pF Miller capacitors, a 24/10 pair) each
   broke the common-mode margin, the phase margin or the gain. The current
   ota1 has strong-inversion loads on their own bias, the CMFB acting on a
   quarter of the loads, a weak-inversion output stage at 2 x 18 uA and no
   MR, CX or start-up detectors.

Pair on the triode edge in weak inversion
   A 60/4 and then a 100/8 pair at gm/Id 16 to 20 gave 61.5 to 62.9 dB at
   slow (vsum 0.80), with the pair 37 mV over vdss at slow and 0.85 V. In
   weak inversion PSP puts vdss near 5 kT/q, so Vgs - vdss, which sets how
   high the tail may sit under the summing node, is about 80 mV less than
   for the old strong-inversion pair (0.15 V against 0.23 V at slow). The
   pair is now 45/10 (gm/Id 11.4 at slow, 16 at slow_cold), and M5 and M6
   run in weak inversion (300/0.5, Vsg 0.32 V at slow), which lifts FP to
   0.76 V at slow. The pair has 91 mV over vdss at slow and 88 mV at
   slow_cold.

Output common mode off at fast with a small controlled share
   With MC steering a tenth of the load current (a fixed MF next to it), the
   output common mode in ota1_loop fell to 0.51 to 0.55 V at fast, and the
   bench's operating-point check blanked every figure. The NMOS mirrors run
   at different drain voltages (MNB drains into VBP at 0.81 V, the tail sits
   at 0.56 V at fast), and with a gds of about 0.4 uS per uA the fixed load
   current was some 20 % off the tail. The small controlled part could only
   take that up with a large CMG shift, which is an output common-mode
   error. MF was dropped, MC now carries the whole PG current and controls a
   quarter of the load, and the error is -28 to +12 mV over the corners and
   the summing-node range.

Common-mode margin with a slow PG node
   With half or a quarter of each load on PG and a diode of the loads'
   length there, PG carried up to 8 pF and its pole sat near 1 MHz, so the
   common-mode phase margin at fast was 45.7 to 48.8 degrees. A quarter
   share, a short diode (8.8/2.5) at twice the M3A current and a capacitor
   on CMG give 54.8 degrees at fast and vsum 0.80, the worst case.

Output common mode fed back positively through Ci1
   The common-mode loop gain of ota1_loop is flat at 12 to 15 dB below
   10 kHz where a large value was expected. The output common mode reaches
   the summing nodes through Ci1 (about half of it), moves the tail, and the
   tail's output conductance (4 x 2.7 uS) turns that into first-stage
   current of the sign that moves the output further. Around the Miller
   integrator this is a right-half-plane pole near g/(2 pi Cc), about
   0.1 MHz. The common-mode loop holds it as long as its gain at low
   frequency stays above 0 dB, so the crossover is kept four to six times
   above that pole and ota1_loop now prints cm_loop_gain_1khz_db (10.2 dB at
   fast and vsum 0.80 is the lowest).

Common-mode margin in P1
   The benches break the common-mode loop with the CMFB switches in P2. Run
   by hand with the switches in P1, where CR1 and CR2 sit in parallel with
   the sense capacitors and the crossover rises by about half, the design
   with 0.3 pF on CMG gave 48.8 degrees at fast and vsum 0.80. 0.6 pF gave
   53.3 degrees there but only 8.4 dB of loop gain at 1 kHz in P2. CCM is
   now 0.45 pF: 54.8 degrees in P2 and 51.4 degrees in P1 at the worst
   point, and at least 10.2 dB at 1 kHz.

Cross-coupled pair overcompensating
   MX1 and MX2 at 1.5/0.5 left 0.11 uS of first-stage conductance at fast
   and 0.85 V, and at fast with vsum 0.80 the bench failed on the sign
   check. 1/0.5 cancels about 40 % and leaves 1.3 to 2.8 uS.

Loop gain of mismatch samples
   The first 10-sample mismatch run of ota1_loop at slow gave 59.6 to
   67.9 dB. The bench held both summing nodes at vsum with no DC feedback,
   so a sample's input offset pushed the outputs apart and the gain was
   read away from the balanced point. The summing nodes now get their DC
   from a servo through the same 1e12 H inductors, which balances the
   outputs and is open at every analysed frequency. The nominal figures did
   not move, and the samples give 67.5 to 68.4 dB.

Numerical noise in the swing gain
   ota1_swing gave 80.4 dB and 66.1 dB of gain at zero output at slow on
   the same netlist in two runs, and the slope jumped by 3 to 6 dB between
   neighbouring points. The gain is read from input steps of a few
   microvolts, under the default tolerance. The bench now runs at
   reltol = 1e-6 (1e-7 stopped the operating point), and gives 67.97 dB,
   against 68.00 dB from ota1_loop.

Nulling resistor noise after the replica moved
   Once MZA ran at the new M5 current density, ZA rose to the FP level and
   the Vsg of MZ1 fell, so the 16/0.5 nulling device gave 1.1e-11 V2 of
   sampled thermal noise at slow, the largest single part. MZ1 and MZ2 at
   40/0.5 bring Rz gm5 to 1.0 (1.4 at slow_cold) and the part to 4.2e-12 V2.

Loads on the triode edge at ff, 85 C and 1.08 V
   With 52.5/10 and 17.5/10 loads, ota1_loop at the crossing ff_hot_low gave
   60.1 to 60.8 dB over the summing-node range, 0.1 dB over the
   specification's line. There the weak-inversion output devices need only
   0.22 V of Vsg, so FP sits 0.22 V under the supply, and the loads had
   0.222 V of Vds against 0.223 V of vdss. Doubling the loads' W/L at the
   same area (73.5/7 and 24.5/7, with MBP and MDP scaled alike) leaves them
   37 mV over vdss there and gives 65.6 dB. Doubling W at L = 10 um instead
   also fixed the gain but took the common-mode margin at fast to 47.5
   degrees, because the larger load gates slowed PG.

Whole circuit
-------------

Runs stopped with "timestep too small"
   With default options ngspice stopped on some clock edges with "timestep
   too small" and "trouble with node vdda", with NaN on every node, and the
   stop moved with the corner and with small changes of the circuit (design
   review, F1). In a failing run at fast a phase_gen NOR series node swung to
   -2.0 V, a stack node of the DOUT master latch to +2.6 V and the floating
   plates to -0.27 and +1.64 V. method=gear, trtol, xmu, chgtol, vntol,
   abstol, gmin, rshunt, cshunt, KLU, pivot settings, step limits, a VDDA
   decoupling capacitor and a smooth clock each made no lasting difference.
   The cause is a Newton iterate that runs away on a small logic node, which
   ngspice 45 retries from for OSDI devices. The repeating PWL clock, the
   wire loads and the tight options fix it (design notes, What stops the
   runs).

Trapezoidal startup stopped on the ramp
   With the trapezoidal method and the first PULSE clock, startup stopped at
   typ during the supply ramp. startup and settling use method=gear. On the
   first cut the trapezoidal method with a 10 ns step limit gave 1.64 mV and
   116.6 uW against the gear run, so the methods agree.

Continuous runs over the time budget
   As one continuous transient with the tight options the modulator took
   6.1 to 7.0 s a clock with the first cut and 8.1 to 9.3 s with the second
   cut and the extracted comparator, and a whole sign-off run summed to
   13659 s, over the 200 minutes that a 2-core machine allows in CI. The
   modulator benches run in segments with loose options and tight reruns
   (design notes, Segmented transient), at 3.7 to 4.5 s a clock.

Settling started from a half DAC level
   The first settling bench with the comparator and decision_logic in place
   left the decision logic's latch half-way after the operating point, fed a
   half DAC level in the first P2, moved the first integrator by 0.2 V at
   slow and set BIT to 1 in clock 2. BIT starts at 0 (.ic). The bench before
   that drove the comparator inputs from ideal sources (design review, F5).

Startup printed a figure from a stopped run
   startup averaged over windows without checking that the transient reached
   them, so a stop between clock 24 and 39 printed 0 mV (design review, F4).
   Every whole-circuit bench checks its end time first.

Delivered top
-------------

Operating point of the top did not converge
   An ``op`` of jacmod alone, without the .ic of the whole-circuit benches,
   ran for over 10 minutes at typ and was stopped. The top bench takes its
   operating point as the transient's initial point with .ic on the summing
   nodes and the integrator outputs, as the other whole-circuit benches do,
   which converges after gmin stepping.

Gate-level logic made the top slow
   The first top bench let TEST rise and waited for HOLD over 6.5 clocks.
   With the 2,480 PSP devices of the gate netlist beside the 355 of the core
   it ran at 2 to 3 minutes a clock and was stopped after 10 minutes. The
   top bench now ends after the first clock edge, the start of
   a test runs as an integration run (top_start, 4.25 clocks), and the
   self-test keeps the RTL in d_cosim.

Self-test bench
---------------

Library named ``.so``
   vlnggen wrote its library as a hidden file named ``.so``, because it takes
   the output name from the first argument ending in ``.v``. The Makefile
   takes vlnggen's steps itself and names the library.

Missing library ran the whole transient
   When d_cosim cannot load its library, ngspice prints a message and runs
   the whole transient with the controller's outputs undefined, and the
   frame decoder fails only after 40 minutes. The deck checks that the
   library is readable first.

Model and test-mode logic
-------------------------

Slew read from the kick
   The first slew figure read 145 V/us at typ. The Cs step kicks the output
   by 0.7 V the other way through Ci, and the largest slope was that kick.
   The slope counts only toward the final value.

Model wrote all zeros at slow_cold
   ota2 has 104 degrees of phase margin there, and the two-pole form (second
   pole at wc tan(PM)) turned negative and gave NaN. A margin of 90 degrees
   or more is settled as one pole, and the model stops with $fatal on a
   state that is not a number.

Tone refused at slow_cold
   The first tone check asked for the tone to be the largest line in the
   band, and the flicker at 39 Hz stood over the -70 dBFS sweep tone. The
   tone is checked against the median bin and its own lobe.

Unknown parameters passed in Icarus
   Icarus 13 compares strings in a case statement wrongly (VVP "operand
   width mismatch"), so every parameter file was ignored while the run went
   on, and the unit0_weight runs passed the self-test. The model matches
   names by an if chain, and tb/logic.sh fails on any vvp runtime error.

Offset added with the wrong sense
   The comparator offset was first added to y2. comparator_offset prints the
   trip point, so the model subtracts it. The densities did not move.

Every output read unknown
   In Icarus 13, $isunknown of a concatenation of elements of automatic
   arrays returns 1 for known values, so the first bench counted most edges
   as unknown. The bench tests each signal with ===.

Measurements and sources
------------------------

Segments one clock short
   An 80-clock segment of a body with the bench's PWL clock wrote 8000 rows
   and counted 79 clocks, and with the third-cut ota1 the modulator benches
   reran a short segment with the tight options and then failed it as
   stopped. With ``.option interp`` ngspice leaves out the last grid point
   when the transient stops exactly on it. Each segment now runs half a step
   past its boundary, and a test runs 4, 79 and 80 clocks with the clock.

Finished self-test taken as stopped
   The first loose self-test run at typ decoded correctly, but the runner
   started the tight run, because it compared the last time of the
   linearized table (624.12 us, on the 20 ns grid) with the stop time
   (624.1234 us). The table must now reach the last grid point, one step or
   less before the stop. A test covers both ends.

Overload recovery judged against each seed's own start
   At fast, seed 1 never counted as recovered, because the normal range of
   16-bit window counts came from that seed's own 512 clocks before the
   overload, which sat in the pure 1010 pattern (8 in every window), and
   after the overload the loop idled in another pattern with 7 to 9. The
   range is now fixed at 7 to 9 ones at 0 FS, and the stretch before the
   overload must lie in it too.

Overload windows counted on +1 and -1
   The first overload count read "a window of 16 bits holds -2 to 2 ones",
   because spectrum.read_bits gives +1 and -1. The bits are mapped to 0 and
   1 first, and a test passes both forms.

Model SNDR read high
   The model bench took one 2^16-clock record with seed 1 and filled the
   DC-lobe bins of 8 to 31 Hz with the mean, so it read 0.8 dB high at typ
   and 1.0 dB high at slow, and the dynamic range of the second-cut ota1 fell
   to 89.8 dB at typ and 89.0 dB at slow when counted properly (design
   review, G6). The records are now 2^18 clocks counted from 9.8 Hz over
   eight seeds, and the current ota1's lower noise brings the range to
   91.3 dB or more at every corner.

Model counted one decision later
   The model's densities counted decisions 16 to 271 and the transistor
   benches 15 to 270 (design review, G8). Both sides now take the window
   from bitstream.counted_decisions(), and tests catch a one-clock slip on
   each side.


Garbled figure passed unseen
   comparator_sweep skipped a figure whose value did not parse, so a garbled
   line after a good one passed. A value that does not parse replaces the
   figure with NaN, which fails.

Negative figures plotted
   comparator_sweep plotted a negative or zero decision time, current or
   capacitance, and switch_ron plotted negative and NaN on-resistances (a log
   plot drops them silently) and read two appended sweeps as one. Every
   figure must be positive and finite, and the sweep voltage must rise.

Schematics written by a generator
   The first cut typed every schematic out from a Python script through one
   shared library, as a grid of labelled devices without wires (design
   review, F7). The scripts are retired. Each redrawn netlist was compared
   with the one before it, device by device: the comparator matched except
   for its two removed wire loads, ota2 matched except for the added wire
   loads (40 of 42 devices identical, 52 after), and input_unit, branch2 and
   bias are identical line by line, port order included.

Documents that were not true
   The review of the signed-off design (design review, G9) found statements
   that did not hold: a typical settling figure above the stated maximum,
   a plot of the schematic comparator described as the part's, two readings
   of which half of the charge-path gates conducts, a claim that the
   whole-circuit benches never ran the extracted comparator, an SNDR claimed
   for the part where only the model predicts it, a Makefile variable that
   one machine defined, citations by file name, and a set-up without the
   Python packages. Each was corrected where it stood.
