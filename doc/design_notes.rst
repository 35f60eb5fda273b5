Design notes
============

These notes describe the current design of JACMOD block by block: how each
block works, why it has its sizes, and which bench shows it. Every figure
names its bench, its corner and its netlist. The comparator and ota1 are
drawn, and every bench that contains them runs their extracted netlists
(capacitance only), because signoff/jacmod.toml, crossings/crossings.toml and
integration/integration.toml give them their layouts. The other cells are
schematic netlists with an estimated wire load on every internal node. What went wrong on the way, and how it was mended, is kept
apart in the design failures (doc/design_failures.rst). Documents that the
repository does not hold are cited by title and section (References, at
the end).

Loop
----

JACMOD is a second-order, single-bit, fully differential modulator with two
delaying integrators and the 1-bit DAC fed back to both. Each integrator
samples its input and its DAC level on the same capacitor, so a stage's input
gain equals its feedback gain, and the noise transfer function
(1 - z^-1)^2 needs Cs1/Ci1 = 0.5. The second stage has Cs2/Ci2 = 0.5 as
well. Full scale is VREFP - VREFN = 0.5 V differential, so +0.25 FS is
+125 mV and gives a ones density of 0.625.

.. list-table:: loop capacitors, a side
   :header-rows: 1

   * - Capacitor
     - Value
     - Made of
   * - Cs1
     - 2 pF
     - four input_unit cells of 0.5 pF each
   * - Ci1
     - 4 pF
     - eight 0.5 pF units in integrator1
   * - Cs2
     - 0.25 pF
     - branch2
   * - Ci2
     - 0.5 pF
     - two 0.25 pF units in integrator2

The summing nodes of both OTAs sit at VCMI = VREFP = 0.85 V, so the OTAs
have NMOS input pairs and the top-plate gates conduct through their PMOS
half. The input, the outputs and VCM sit at 0.6 V.

A clock runs in two phases. P1 is high while CLK is high: the comparator
decides on the second integrator output as P1 rises, the Cs1 bottom plates
sample the input (VCM in hold, the references on unit 0 in the self-test) and
Cs2 samples the first integrator output. In P2 both DACs put VREFP or VREFN
on the bottom plates by the bit, and the charge moves into Ci1 and Ci2. The
bottom plates switch on the delayed phases P1D and P2D, 2 to 5 ns after the
top plates. DOUT takes the bit as CLK falls.

The ideal loop from zero gives 158 to 161 ones in 256 clocks at +0.25 FS and
63 to 66 at -0.5 FS over its start states (JACMOD architecture, Loop).

.. list-table:: netlists
   :header-rows: 1

   * - Level
     - Source
     - Contents
   * - leaf cells
     - ``cells/*.sch``
     - ota1, ota2, comparator, input_unit, branch2, phase_gen, decision_logic, bias
   * - integrator1, integrator2
     - spice/
     - input units or branch2, Ci, the OTA, estimated routing
   * - jacmod_core
     - spice/jacmod_core.spice
     - both integrators, phase_gen, bias, comparator, decision_logic, routing between blocks
   * - jacmod_test
     - rtl/jacmod_test.sv
     - test-mode logic, through the stock flow (Flow)
   * - jacmod_test, gates
     - spice/jacmod_test.spice
     - the flow's gate netlist on the kit's standard cells, generated (Top netlists)
   * - jacmod
     - spice/jacmod.spice
     - the delivered top: jacmod_core and the gate netlist of jacmod_test

Phase generator (phase_gen)
---------------------------

phase_gen and decision_logic are built from sg13_lv devices drawn one by
one, with no kit standard cells. Every gate is a plain static CMOS gate.
Each delay is a single starved stage, so a clock edge runs through about
fifteen gate stages from CLK to the last delayed phase, two of them slow
ramps. Both schematics connect their devices by net labels on a grid, and
each device's note gives the reason for its size. The flattened modulator
holds 355 PSP devices, 50 of them in phase_gen and 106 in decision_logic.

Each side has one enable gate, a NOR of the clock and the other side's
delayed phase. P1 is enabled by CLK high and P2D low, P2 by CLK low and P1D
low. The NOR pulls down at full strength, so a phase falls within a few
hundred picoseconds of its clock edge. It pulls up through a starved PMOS
(0.3 um by 0.5 um) into a PMOS gate capacitor, and that slow rise sets the
non-overlap. Two inverters after the NOR sharpen the ramp, and large
inverters (6 um NMOS, 9 um PMOS) drive P1 and P1B, or P2 and P2B, from them.
The phase and its complement are one small inverter apart.

The delayed phase comes from a second starved stage on the same side. It is
driven by the sharpened enable, pulls down at full strength and pulls up
through another starved PMOS into a PMOS gate capacitor. P1D therefore rises
four small stages after P1 and falls one ramp later. P1D is driven one
inverter after P1DB, so the other side's NOR waits for the later of the two.

A clock edge then runs as follows (falling CLK as the example): P1 and P1B
switch, the lag ramp runs, P1DB and P1D switch, the non-overlap ramp runs,
P2 and P2B switch, and P2DB and P2D follow three and four stages later.

The lag window of 2 to 5 ns is narrow against the corner spread of any MOS
delay. A starved stage into cap_cmim spread by a factor of 2.8 from fast to
slow in a side run (one stage, 5 um by 5 um cap_cmim), because the
capacitor's own corner moves with the process corner. Into a MOS gate
capacitor the same stage spread by 2.0 to 2.1, and the whole lag path spreads
by 2.15. The gate capacitors were sized for equal margins at both ends
(about 0.2 ns), and layout will use some of that margin. Note that the P1D
and P2D loads move the lag, so rerun the phases testbench at fast and slow
after any change to them.

.. list-table:: phases, netlist: schematic with 2 fF on every internal node
   :header-rows: 1

   * - Corner
     - nonoverlap_ns
     - p1d_lag_ns
     - p2d_lag_ns
     - edge_ns
     - idd_ua
   * - fast
     - 2.41
     - 2.20
     - 2.20
     - 0.25
     - 1.26
   * - typ
     - 3.48
     - 3.15
     - 3.16
     - 0.36
     - 1.07
   * - slow_cold
     - 4.66
     - 4.08
     - 4.08
     - 0.37
     - 0.91
   * - slow
     - 5.26
     - 4.76
     - 4.77
     - 0.52
     - 0.93

The phases testbench loads P1D and P2D with 45 fF each for the select gates
and their wiring.

At the slow corner P2 closes about 10 ns after the falling clock edge
(0.3 ns for P1, 4.8 ns of lag and 5.3 ns of non-overlap), which is within the
settling allowance.

Input units and switches (input_unit, branch2)
----------------------------------------------

Every switch in the modulator is a CMOS transmission gate. The first sampling
capacitor Cs1 is made of four identical input_unit cells, each with a 0.5 pF
cap_cmim a side, and branch2 holds Cs2 (0.25 pF a side) of the second
integrator.

Transmission gates
~~~~~~~~~~~~~~~~~~

The hard corner for the switches is slow_cold (ss, -20 C, 1.08 V). There a
minimum-length gate is nearly off on both halves around mid-rail, and the
switch_ron sweep shows a 0.13 um gate peaking at about 33 kohm near 0.55 V
against 1.2 kohm at 0.85 V. We therefore split the gates into two kinds.

Charge-path gates (top plate to VCMI and to the summing node, DAC gates to
VREFP and VREFN) work at a fixed voltage, so they use L = 0.13 um and are
sized on the conducting half. At 0.85 V that is the PMOS, and at 0.35 V the
NMOS. The sizing case is the charge-sharing step at the start of P2. The
floating plate sits 0.14 V above or below the driven side, and the gate must
carry at least 30 uA in the worse of the two directions. The worse direction is
always the one where the floating plate is below 0.85 V (PMOS source on the
driven side) or above 0.35 V (NMOS source on the driven side).

Mid-rail gates (input to VINP/VINN, hold to VCM, Cs2 sampling from the first
integrator) use L = 0.35 um. The kit's NMOS has a strong reverse short-channel
effect. At slow_cold with the source at 0.6 V its Vt is 0.60 V at 0.13 um,
0.46 V at 0.35 um and 0.36 V at 2 um, and the PMOS follows the same trend
(0.62, 0.54, 0.51 V). Most of the drop is reached at 0.35 um, and the worst-case
on-resistance per width is lowest there (24.7 kohm um for a 1:1 gate, against
117 at 0.13 um and 26 at 0.5 um). A PMOS twice as wide as the NMOS balances
the curve and puts the peak at 15.4 kohm for 1 um of NMOS and 2 um of PMOS.
These Vt and on-resistance points come from short sweeps outside the
project's benches (Vt at 100 nA W/L and 50 mV across).

The cap_cmim terminal c0 (PLUS) is the TopMetal1 plate. The Metal5 plate (c1,
MINUS) is larger and closer to the substrate, so c0 is placed toward the
summing node in both cells. The kit model carries no plate parasitic, so the
estimated wire loads (2 to 3 fF on the plates and the summing nodes) are the
only parasitics in the schematic.

.. list-table:: Gate sizes (NMOS / PMOS, W in um, L in um)
   :header-rows: 1

   * - Gate
     - input_unit
     - branch2
     - Control
   * - top plate to VCMI
     - 2 / 4, L 0.13
     - 1 / 2, L 0.13
     - P1, P1B
   * - top plate to SUMP/SUMN
     - 2 / 4, L 0.13
     - 1 / 2, L 0.13
     - P2, P2B
   * - bottom plate to VREFP
     - 2 / 4, L 0.13
     - 1 / 2, L 0.13
     - SP on the p side, SN on the n side
   * - bottom plate to VREFN
     - 4 / 2, L 0.13
     - 3 / 1, L 0.13
     - SN on the p side, SP on the n side
   * - bottom plate to VINP/VINN
     - 2 / 4, L 0.35
     -
     - SIN, SINB
   * - bottom plate to VCM
     - 2 / 4, L 0.35
     -
     - SCM, SCMB
   * - bottom plate to INP/INN
     -
     - 1 / 2, L 0.35
     - P1D, P1DB

Input sampling settles easily. At slow_cold one side sees the 1 kohm source,
four input gates of 7.3 kohm in parallel and four top-plate gates of
1.2 kohm, about 3 kohm into 2 pF, so 6 ns against a 950 ns phase. Cs2 sees
15.4 kohm into 0.25 pF, about 4 ns. In P2 the four units put about 0.6 kohm of
switch (top plate and DAC gate) in series with each 2 pF side, which adds
1.2 ns to a loop whose time constant is near 29 ns.

The gates load the phases lightly. P1 and P2 each drive 18 um of NMOS gate,
P1B and P2B 36 um of PMOS gate, all at L = 0.13 um, and the OTAs' CMFB
switches add about 0.2 pF. The top-plate gates open at 0.85 V where only the
PMOS channel holds charge, about 2 fC for a 4 um device. The same charge lands
on every unit and both sides, so it shows up as a common-mode step of a few mV
and not as a signal-dependent error.

Ports
~~~~~

.. list-table:: input_unit
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, PMOS and NMOS bodies
   * - VINP, VINN
     - input
     - modulator input, 0.35 to 0.85 V a side
   * - VCM
     - input
     - 0.6 V, sampled in hold
   * - VREFP, VREFN
     - input
     - 0.85 V and 0.35 V DAC levels
   * - VCMI
     - input
     - top-plate level during P1 (the VREFP net at top level)
   * - SUMP, SUMN
     - inout
     - OTA1 summing nodes, top plates join them during P2
   * - P1, P1B
     - input
     - top plates to VCMI
   * - P2, P2B
     - input
     - top plates to SUMP and SUMN
   * - SIN, SINB
     - input
     - bottom plates to VINP and VINN
   * - SCM, SCMB
     - input
     - bottom plates to VCM
   * - SP, SPB
     - input
     - p side to VREFP, n side to VREFN
   * - SN, SNB
     - input
     - p side to VREFN, n side to VREFP

.. list-table:: branch2
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply
   * - INP, INN
     - input
     - first integrator outputs, 0.2 to 1.0 V
   * - VREFP, VREFN
     - input
     - DAC levels
   * - VCMI
     - input
     - top-plate level during P1
   * - SUMP, SUMN
     - inout
     - OTA2 summing nodes
   * - P1, P1B
     - input
     - top plates to VCMI
   * - P2, P2B
     - input
     - top plates to SUMP and SUMN
   * - P1D, P1DB
     - input
     - bottom plates to INP and INN
   * - SP, SPB, SN, SNB
     - input
     - DAC selects (DP, DPB, DN, DNB at top level)

Results
~~~~~~~

All figures are on the schematic netlists of these cells.

.. list-table:: switch_ron at slow_cold (ss, -20 C, 1.08 V)
   :header-rows: 1

   * - Figure
     - input_unit
     - branch2
     - Need
   * - top plate to summing node (uA)
     - 79.3
     - 39.7
     - 30 min
   * - top plate to VCMI (uA)
     - 79.3
     - 39.7
     - 30 min
   * - DAC gate to VREFP (uA)
     - 79.3
     - 39.7
     - 30 min
   * - DAC gate to VREFN (uA)
     - 67.3
     - 56.1
     - 30 min
   * - input gate, worst Ron over 0.35 to 0.85 V (kohm)
     - 7.33
     -
     -
   * - VCM gate Ron at 0.6 V (kohm)
     - 7.33
     -
     -
   * - Cs2 sampling gate, worst Ron over 0.2 to 1.0 V (kohm)
     -
     - 15.4
     -

The weakest charge-path figure at any other corner is 42.8 uA (branch2 top
plate at slow). doc/switch_ron.png shows every gate against the passed
voltage at slow_cold.

Integrators and OTAs
--------------------

Integrators
~~~~~~~~~~~

The SPICE levels above the leaf cells are short. integrator1 holds the four
input units, Ci1 as eight copies of the 0.5 pF unit capacitor a side (so the
Cs1/Ci1 ratio of 0.5 tracks the unit), ota1 and estimated summing-node and
output routing. integrator2 holds branch2, Ci2 as two copies of the 0.25 pF
unit and ota2. Both integrators name their outputs in their own sense, so
OUTP - OUTN grows by Cs/Ci times the input minus the DAC level in every P2.
Ci therefore runs from each summing node to the output of the same name,
which is the opposite-sign output of the OTA.

Both integrators use a fully differential two-stage Miller OTA. An NMOS
pair (M1, M2) with its summing nodes at VCMI = 0.85 V drives PMOS loads. The
first-stage outputs FP and FN drive the PMOS common-source output devices
(M5, M6) with NMOS sinks (M7, M8). The Miller capacitors (cap_cmim) run from
FP and FN to OUTP and OUTN through a PMOS triode nulling resistor (MZ1, MZ2).
Each OTA takes its 5 uA at IBN in a diode-connected NMOS (MB). In ota2 the
switched-capacitor CMFB drives the gates of the output sinks. In ota1 it
drives MC, which sets the current of a quarter of the first-stage loads, and
the output sinks are plain mirrors (First OTA below).

Both cells have the same ports, in this order.

======  ======  ==========================================================
Port    Dir     Function
======  ======  ==========================================================
VDDA    inout   analog supply
VSSA    inout   analog ground
INP     in      non-inverting input (summing node, 0.85 V)
INN     in      inverting input
OUTP    out     OUTP - OUTN = +A (INP - INN), common mode 0.6 V
OUTN    out     complementary output
VCM     in      output common-mode reference, 0.6 V
IBN     in      5 uA bias current into a diode-connected NMOS
CMS     inout   joint of the CMFB sense capacitors
CMG     in      CMFB control (ota2: sink gates, ota1: MC); joined to CMS
P1      in      CMFB phase 1 (sense and refresh capacitors in parallel)
P1B     in      complement of P1
P2      in      CMFB phase 2 (refresh capacitors to VCM and VBN)
P2B     in      complement of P2
======  ======  ==========================================================

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

Two 0.1 pF sense capacitors (CS1, CS2) join the outputs at CMS. Two 0.1 pF
refresh capacitors (CR1, CR2) are charged between VCM and VBN (the IBN node)
in P2 and put in parallel with the sense capacitors in P1. All eight switches
are minimum transmission gates. In steady state OUT - CMS = VCM - VBN, so the
output common-mode error equals the difference between the CMG voltage that
balances the OTA and the diode voltage. In ota1 it is -33 to +5 mV over the
corners and the summing-node range (out_cm_v in ota1_loop, extracted), in
ota2 a few millivolts.

Loop testbenches
~~~~~~~~~~~~~~~~

ota1_loop and ota2_loop hold the CMFB switches in P2 with DC levels and load
the OTA with its integration-phase network. In ota1_loop that network is the
circuit itself: the four input_unit cells with P2 closed, their top plates on
the summing nodes and their bottom plates on VREFP and VREFN through the DAC
switches, Ci1 as its eight cap_cmim a side, branch2 with its P1D sampling
switches open, and the routing estimates of integrator1 (40 fF on each
summing node, 30 fF on each output). ota2_loop still uses ideal capacitors
and resistors for its load.

The one ideal element of ota1_loop is its DC servo. The summing nodes get
their DC through 1e12 H inductors from a vsum source, split so that the
outputs stay balanced against a mismatch offset, and CMS gets its DC through
an inductor from a behavioural source that imposes OUT - CMS = VCM - VBN,
which is where the switched-capacitor CMFB settles. The switched circuit
sets these points only over many clocks, which an AC analysis does not have.
The inductors are open at every analysed frequency, so the common-mode
margin is that of a continuous stand-in for the switched feedback. Both loops are broken with Middlebrook's
double injection: a differential pair of probes between the summing nodes
and the OTA inputs, and one probe between CMS and CMG. The combination
T = (Tv Ti - 1)/(Tv + Ti + 2) was checked on a test loop with a known gain
of 25 and finite impedances on both sides of the break. DC gain is the OTA's
loaded gain from the pair gates to the outputs at 10 Hz. The benches fold the
crossover phase into (-360, 0], because the broken common-mode loop of ota1
has a sharp resonance near 110 kHz across which unwrapping is unreliable.

First OTA (ota1)
~~~~~~~~~~~~~~~~

ota1 is a fully differential two-stage Miller OTA with switched-capacitor
output common-mode feedback (CS1, CS2, CR1, CR2 and eight transmission
gates). The NMOS pair (M1, M2) drives PMOS loads in strong inversion. Each
load is split in two devices of the same length and density: three quarters
(M3B, M4B) take their gate from a diode of their own (MBP at VBP), and one
quarter (M3A, M4A) takes it from PG, a diode (MDP) whose current the CMFB
sets through MC. The first-stage outputs FP and FN drive the PMOS
common-source output devices (M5, M6), whose sinks (M7, M8) are plain
mirrors of the IBN diode. A small cross-coupled PMOS pair (MX1, MX2) at the
output-stage density raises the first-stage gain. The Miller capacitors run
through a PMOS triode nulling resistor (MZ1, MZ2) whose gate follows a
replica chain (MZA, MZD, MZB). There is no resistive averaging of FP and FN
and no start-up detector.

The headroom at 1.08 V decides the first stage. The summing nodes sit
near 0.85 V, so the tail sits at 0.85 V - Vgs1, and the pair needs its vdss
under FP. FP is VDDA - Vsg5, set by the output stage, because M5 carries the
current of a fixed sink. In weak inversion PSP's vdss is near 5 kT/q while
Vgs barely rises over the threshold, so a pair at gm/Id 18 to 20 loses about
80 mV of Vgs - vdss against the old strong-inversion pair. The pair is
therefore 45/10 (W/L 4.5, gm/Id 11 at slow and 16 at slow_cold and fast), and
M5 and M6 run in weak inversion (300/0.5, Vsg 0.32 V at slow), which lifts FP
to 0.76 V at slow against 0.66 V before. The pair has 91 mV over vdss at slow
and 88 mV at slow_cold, with the summing nodes at 0.85 V.

Sizes
^^^^^

==========  ============  =====  ==============================================================
Device      W/L (um)      ng     Reason
==========  ============  =====  ==============================================================
MB          10/2          2      IBN diode, 5 uA, L = 2 um as in every NMOS mirror
M1, M2      45/10         9      gm/Id 11.4 (slow) to 16 (slow_cold, fast), 450 um2 for flicker,
                                 W/L 4.5 keeps Vgs - vdss high, 91 mV over vdss at slow
MT1..MT4    10/2          2      tail, four times the IBN diode, 21.8 to 23.7 uA
M3B, M4B    73.5/7        15     fixed three quarters of the load from VBP, gm/Id 10.7 (slow) to
                                 11.8 (typ), 685 um2 a side with M3A for flicker; W/L 10.5
                                 keeps vdss 37 mV under Vds at ff, 85 C and 1.08 V
M3A, M4A    24.5/7        5      common-mode quarter of the load from PG, same density as M3B
MBP         24.5/7        5      VBP diode at the density of M3B, about 3 uA
MNB         5/2           1      half the IBN diode, sets the fixed part of the loads
MDP         17.6/2.5      4      PG diode at twice the M3A current, short L keeps the PG pole
                                 well above the common-mode crossover
MC          8.7/2         2      CMG sets the PG current, 3.6 to 5.5 uA, about 5 uA at CMG = VBN
MX1, MX2    1/0.5         1      cross-coupled at the M5 density, cancels 35 to 60 % of the
                                 first-stage conductance (+5 dB at slow)
M5, M6      300/0.5       60     weak inversion (gm/Id 24 to 33), Vsg 0.32 V at slow keeps FP
                                 high for the pair, gm5 425 to 610 uS for the second pole
M7, M8      30/2          6      three times the IBN diode, about 18 uA a side
MZ1, MZ2    40/0.5        8      nulling resistor in triode, gate at ZG, body on FP,
                                 Rz gm5 = 1.0 (1.4 at slow_cold)
CC1, CC2    44 x 44       -      Miller capacitors, about 2.9 pF
MZA         30/0.5        6      diode at the M5 current density, so ZA sits at the FP level
MZD         4/1           1      diode in its own well, its Vsg is the Vsg of MZ1 and MZ2
MZB         3.5/2         1      1.4 to 1.9 uA for the ZA-ZG chain, 90 mV in saturation at
                                 slow_cold
CCM         17 x 17       -      0.45 pF on CMG, sets the common-mode crossover and the loop
                                 gain at 1 kHz
==========  ============  =====  ==============================================================

The CMFB (CS1, CS2, CR1, CR2 and the eight transmission gates) is unchanged.
The schematic carries no estimated wire loads, because the cell is drawn
and its extracted netlist carries the wiring (Drawn first OTA, below). The
figures under Results were taken while the schematic still had its wire
loads (5 fF on FP, FN, OUTP and OUTN, 1 to 3 fF on the inner nodes). Without
them ota1_loop gives the same figures within 0.1 dB and 0.1 degree at every
corner.

The schematic is drawn as the other redrawn cells: each stage with its
supplies at top and bottom and wires within it (load bias and common-mode
control, first stage, output stage, nulling-resistor bias, CMFB), labels
between stages, and the reason for each size beside the device. Its xschem
netlist was compared device by device (model, connections by net name and
every parameter) with the netlist that every run used: 64 of 64 devices are
identical.

Common mode of both stages
^^^^^^^^^^^^^^^^^^^^^^^^^^

One loop holds the common mode of FP and FN and of OUTP and OUTN. The sinks
M7 and M8 carry a fixed 18 uA, so the output common mode settles where M5 and
M6 carry the same current, which puts FP and FN at VDDA - Vsg5. The first
stage balances at that level only if the loads carry exactly half the tail
current, and PG provides the difference: the switched-capacitor CMFB sets CMG,
MC turns CMG into the PG current, and MDP mirrors it into M3A and M4A. When
the outputs rise, CMG rises, PG falls, M3A and M4A deliver more current, FP
and FN rise and M5 and M6 pull the outputs back down. At the balance point
MC carries twice the M3A current at the density of the IBN diode, so CMG
sits near VBN and the refresh capacitors (charged to VCM and VBN in P2) put
the outputs near VCM. The NMOS mirrors run at different drain voltages, and
MC takes up the difference through CMG, which moves the output common mode by
-36 to +3 mV over the corners and the summing-node range (out_cm_v of
ota1_loop). Because MC controls a quarter of the load, a 10 % error in the
fixed part of the load costs only a few millivolts of CMG.

The loop has a second, positive path. The output common mode reaches the
summing nodes through Ci1 (about half of it, the rest of the island being
Cs1, Cp and the pair's gates), moves the tail node, and the tail's output
conductance (4 x 2.7 uS) turns that into first-stage current of the sign
that moves the output further. Around the Miller integrator this is a
right-half-plane pole near g/(2 pi Cc), about 0.1 MHz. The CMFB path holds it
as long as its own gain exceeds the positive path's, which shows as a loop
gain that is flat at 10 to 15 dB from 100 Hz to 10 kHz instead of rising
towards DC. The crossover is kept four to six times above the pole, and CCM
on CMG sets it: more capacitance lowers the crossover and the flat gain
together, less raises both and brings the PG and output poles into the
crossover. ota1_loop prints the loop gain at 1 kHz as cm_loop_gain_1khz_db
and writes the whole curve to ota1_loop_cm_gain.dat.

The benches break this loop between CMS and CMG with the CMFB switches held
in P2, where the refresh capacitors are off CMS. In P1 CR1 and CR2 sit in
parallel with CS1 and CS2, the sense gain rises by about half, and the
crossover with it. The same deck with every gate held as in P1 (switches,
input units and branch2) was run outside the configuration on the extracted
ota1 at every corner and summing-node voltage:

==========================  ==============  =================
figure, worst over range    P2 (ota1_loop)  P1 (deck copy)
==========================  ==============  =================
cm_phase_margin_deg         58.3 (fast)     52.3 (fast)
cm_unity_gain_mhz           0.38 to 0.57    0.62 to 0.92
cm_loop_gain_1khz_db        9.5 (fast)      10.2 (fast)
phase_margin_deg            70.2 (fast)     64.9 (fast)
==========================  ==============  =================

Both worst cases are at fast with the summing nodes at 0.80 V. When CCM was
chosen (schematic, with the former ideal bench load), a smaller CCM (0.3 pF)
gave 54 to 62 degrees in P2 but 48.8 degrees in P1 at fast, and a larger one
(0.6 pF) 53.3 degrees in P1 but only 8.4 dB of loop gain at 1 kHz.

The supply ramp no longer shuts the loads off. Their gates sit on diodes
(MBP, MDP) that follow VDDA, where the old XCM was a floating node on some
20 pF of load gates, coupled upward by the ramp. The start-up detectors were
therefore removed, and the startup bench shows the common mode within the
figures of the results at every corner.

Nulling resistor
^^^^^^^^^^^^^^^^

The tracking chain is the second cut's with the replica moved to the new M5
density. MZA (30/0.5) carries the MZB current at the M5 current density, so
ZA sits at the FP level (0.766 V against FP 0.762 V at slow), and MZD puts its
own Vsg between ZA and ZG, which is the Vsg of MZ1 and MZ2. MZB (3.5/2) carries
1.4 to 1.9 uA. ZG now sits at 0.20 V at slow_cold and MZB has 90 mV over
vdss there (170 mV at slow), where the second cut's MZB ran in triode at
slow_cold and its current fell from 2.6 to 2.1 uA. Rz gm5 is 1.0 at typ, slow and fast and 1.4 at slow_cold from
the operating point of ota1_loop. MZ1 and MZ2 are 40/0.5: with 16/0.5 the
nulling devices gave 1.1e-11 V2 of the sampled thermal noise at slow.

Summing-node range
^^^^^^^^^^^^^^^^^^

The summing nodes sit at VCMI + VCM - Vicm, so the stated input
common-mode range of 0.60 to 0.65 V puts them between 0.85 and 0.80 V. When
the top-plate switches open at the end of P2, their charge moves the
summing-node common mode up by 7.2 mV at slow and 7.7 mV at slow_cold
(injection_step_mv of settling, common mode 30 ns after the P2 edge against
5 ns before it). The summing nodes therefore span 0.80 to about 0.86 V, and
the own rows ota1_gain_input_cm, ota1_phase_margin_input_cm and
ota1_cm_phase_margin_input_cm run ota1_loop at 0.80, 0.825, 0.85 and
0.87 V. The gain falls by about 0.25 dB for every 10 mV of summing-node
voltage, from 69.2 dB at 0.80 V to 67.9 dB at 0.87 V at slow, so the range
is not near an edge.

Note that settling runs only three clocks from a set start, so its summing
nodes have not reached their steady common mode: sum_cm_end_p2_v reads
0.926 V at slow and 0.819 V at slow_cold. The step itself does not depend on
that level.

Noise
^^^^^

``make ota1-noise-split`` prints the noise of ota1 split by device group,
from benches/ota1_noise_split.sp on the schematic of ota1 (the extracted
netlist does not keep the device names that the groups are read by;
ota1_noise itself prints only the totals). The groups are the loads (M3A,
M3B, M4A, M4B), the pair, the output stage (M5 to M8), the nulling devices
(MZ1, MZ2), the bias devices (MT, MB, MBP, MNB, MDP, MC, MX, MZA, MZD, MZB)
and the rest (CMFB switches, computed as the total less the groups). The
noise analysis keeps every device's integrated noise when it is given one
summary point (the last argument of ``noise``), and each PSP device reports
its generators (flicker, idid, igig, rgate and others) as separate vectors,
so the bench adds the squares of the four that matter for every device. Note
that ngspice labels the per-generator input-referred vectors of OSDI devices
one place off, so the bench reads the output noise of each device. The
sampled thermal split is exact. The flicker split is each group's share of
the output noise times the input-referred total, which holds because every
device that makes flicker of weight sits in the first stage and reaches the
output through the same gain.

=========================  ========  ========
Group, V2 in band          typ       slow
=========================  ========  ========
flicker, loads             7.5e-12   1.1e-11
flicker, pair              5.5e-12   7.4e-12
flicker, bias              1.4e-12   1.8e-12
thermal, loads             7.5e-12   8.4e-12
thermal, pair              8.3e-12   9.5e-12
thermal, output stage      5.0e-12   5.9e-12
thermal, nulling devices   3.6e-12   4.2e-12
=========================  ========  ========

These are the ota1-noise-split figures on the schematic without wire loads.
With kT/C (3.2e-11 V2 at typ and 3.9e-11 V2 at slow) the schematic's total is
7.1e-11 and 8.7e-11 V2, and the extracted cell gives 7.0e-11 and 8.6e-11 V2
(Results below).

gm3/gm1 (both halves of a load against one pair device) is 0.89 at typ
and 0.95 at slow, against 1.8 to 1.9 with weak-inversion loads, so the loads
and the pair now make about the same noise. The bias group's flicker
comes from MX1 and MX2, because the other bias devices feed both halves alike
and their noise is common mode. kT/C is the largest
single part, and the in-band total at slow is 8.6e-11 V2 on the extracted
cell against the 1.0e-10 V2 budget.

Current
^^^^^^^

=============================  =======  =======
Branch, uA                     typ      slow
=============================  =======  =======
IBN diode (MB)                 5.1      5.1
VBP branch (MNB, MBP)          3.1      2.9
PG branch (MC, MDP)            4.6      5.5
tail (MT1..MT4)                23.1     22.6
output stage (M7, M8)          36.1     35.7
ZA-ZG chain (MZB)              1.8      1.6
total (supply_ua)              73.7     73.4
=============================  =======  =======

The cross-coupled pair draws 0.07 uA a side from VDDA into FP and FN, inside
the tail current. The branch currents are from the operating point of
ota1_loop before the loads were widened to 73.5/7, which changed the total
by under 1 uA (73.1 uA at typ and 72.7 uA at slow on the schematic, 73.6 and
73.2 uA on the extracted cell). The whole part's analog
power is in Whole circuit.

Noise testbench
^^^^^^^^^^^^^^^

ota1_noise uses an open-loop copy of ota1 for the low-frequency densities,
with INN grounded through 1 F and a DC servo on the outputs. The closed loop
cannot be used there, because below a few hundred hertz its floating summing
nodes follow the gate leakage of the pair. The sampled thermal noise is the
closed-loop summing-node noise of the integration phase, integrated from
100 kHz to 1 GHz, over OSR = 256 (derivation below). kT/C is 4kT/(Cs1 OSR)
with Cs1 = 2 pF a side, at the corner temperature. The bench prints the
three parts, their sum and the SNDR that the sum leaves for a -6 dBFS tone
(0.03125 V2). Every noise figure is a .noise estimate.

Summing-node noise and Cs1
^^^^^^^^^^^^^^^^^^^^^^^^^^

During P2 the island at the summing node X holds the top plate of Cs1, the
left plate of Ci1, Cp and the pair gates, and its total charge is conserved.
When the top-plate switch opens at the end of P2, Cs1 leaves with the charge
Cs1 (vx - vdac). With an OTA noise vn the summing node carries a sampled error
vx_n, so the charge left on the island (Ci1 and Cp) changes by -Cs1 vx_n. In
the following P1 the OTA restores X, and the output moves by Cs1 vx_n / Ci1.
The signal enters as Cs1 vin / Ci1, so the input-referred error is exactly
vx_n, whatever Cp is:

  input-referred sampled noise = var(vx) / OSR

Cp sets how much of the OTA noise reaches X (through the feedback factor
Ci1/(Ci1 + Cs1 + Cp)), but the bench simulates X itself, so Cp and the pair's
Cgs are already in var(vx). The ((Cs1 + Cp)/Cs1)^2 factor that ota1_noise
applied belongs to a referral of the OTA's own input noise vn to the output in
a parasitic-sensitive form and over-counts the node noise by 1.21 with
Cp = 0.2 pF, so ota1_noise uses a factor of 1.
Note that the bench leaves out the top-plate switch resistance, whose low-pass
with Cs1 (about 0.6 ns) would remove a little more of the noise above 100 MHz,
so the figure stays on the safe side.

Sign of the ota1 gain
^^^^^^^^^^^^^^^^^^^^^

ota1_loop reports the gain as a magnitude, so a first stage whose cross-coupled
pair MX1/MX2 overcompensates the load conductance would read as high gain.
The bench runs one more AC point at 0.01 Hz with the differential probe
and fails, with no figure, when

* the low-frequency gain (OUTP - OUTN)/(INP - INN) at 0.01 Hz or the loop
  gain at 10 Hz has a negative real part, or
* the first-stage gain (FP - FN)/(INP - INN) at 0.01 Hz is not negative,
  which is what a negative first-stage DC conductance gives, since FP is the
  drain of M1.

The first-stage gain is printed as ``first_stage_gain_db``. The check reads
the gain rather than the pair's gm, because the extracted netlist splits M1
into fingers whose names are not the schematic's.

ota1_swing holds the differential output at a target with a DC servo on the
summing nodes and sweeps the target outward from zero in both directions.
The gain is the slope of the DC transfer from the pair gates. A fresh
operating point at +0.4 V a side does not converge at slow_cold, which is
why the bench sweeps.

Results
^^^^^^^

The figures below are from ``signoff sim`` of signoff/jacmod.toml on the
extracted ota1 (Drawn first OTA, below) at the corners of the locked limits,
summing nodes at 0.85 V unless stated. ota1_loop loads it with the input
units, Ci1 and branch2 as cells. Noise figures are .noise estimates.

============================  ======  ======  =========  ======
ota1_loop, extracted          typ     slow    slow_cold  fast
============================  ======  ======  =========  ======
dc_gain_db (min 60)           72.8    68.1    71.2       77.8
phase_margin_deg (min 60)     71.7    72.7    76.0       70.3
cm_phase_margin_deg (min 45)  63.0    64.8    65.5       60.4
unity_gain_mhz                3.59    2.76    3.77       4.59
cm_unity_gain_mhz             0.48    0.41    0.56       0.53
cm_loop_gain_1khz_db          11.3    11.5    12.5       10.8
out_cm_v                      0.587   0.603   0.601      0.574
supply_ua (with IBN)          73.6    73.2    71.4       74.2
============================  ======  ======  =========  ======

Over the summing-node range (own rows, vsum = 0.80, 0.825, 0.85 and
0.87 V) the worst figures are:

=========  =========  ==================  =====================
corner     gain (dB)  phase margin (deg)  cm phase margin (deg)
=========  =========  ==================  =====================
typ        72.4       71.6                61.5
slow       67.4       72.6                63.6
slow_cold  70.6       75.9                64.2
fast       77.3       70.2                58.3
=========  =========  ==================  =====================

The gain is lowest at 0.87 V and the common-mode margin at 0.80 V.

A fixed-seed mismatch run of ota1_loop at slow (10 samples, own rows
ota1_phase_margin_mismatch and ota1_gain_mismatch) gives a worst phase
margin of 72.3 degrees and a worst gain of 68.0 dB. The extracted netlist has
one device a finger, so each finger takes its own draw.

In P1 the summing nodes see Ci1 alone, so the feedback factor is near 1 and
the differential crossover rises to 3.6 to 5.9 MHz. The deck copy with the P1
gates (Common-mode feedback, above) gives a worst phase margin of 64.9
degrees and a worst common-mode margin of 52.3 degrees, both at fast, which
still meet the limits that the rows set for the integration phase.

ota1_swing gain (dB) at the differential output a side, extracted:

=========  ======  =====  =====  =====  =====
corner     0       +0.35  -0.35  +0.40  -0.40
=========  ======  =====  =====  =====  =====
typ        72.6    71.0   71.0   70.3   70.3
slow       68.1    63.3   63.3   55.3   55.3
slow_cold  71.2    68.4   68.4   63.8   63.8
fast       77.7    75.9   75.9   75.4   75.4
=========  ======  =====  =====  =====  =====

At the -6 dBFS peak (0.35 V a side) the gain at slow is 63.3 dB against the
50 dB budget.

============================  ========  ========  =========  ========
ota1_noise, extracted         typ       slow      slow_cold  fast
============================  ========  ========  =========  ========
flicker_v2                    1.42e-11  2.00e-11  1.21e-11   1.04e-11
thermal_sampled_v2            2.37e-11  2.72e-11  1.95e-11   2.09e-11
ktc_v2                        3.24e-11  3.86e-11  2.73e-11   2.73e-11
total_v2                      7.03e-11  8.58e-11  5.89e-11   5.86e-11
sndr_estimate_db              86.5      85.6      87.2       87.3
============================  ========  ========  =========  ========

The sampled thermal noise at slow, 2.72e-11 V2, is 9 % over its 2.5e-11 V2
line of the noise budget (stated at 85 C), while the total meets the
1.0e-10 V2 that the dynamic range needs. The split by device group comes from
``make ota1-noise-split`` on the schematic (table above under Noise).

The first integrator settles in 297 ns at slow and 319 ns at slow_cold
(settling, whole first integrator on transistors with the extracted ota1),
with a static error of -0.22 % and -0.05 % against the ideal step. Both are
under 400 ns, but the unity gain at slow is 2.76 MHz, under the 5.5 MHz
that the settling budget assumed for a 330 ns design target. The larger
Miller capacitors (2.9 pF) cut the sampled thermal noise, and raising gm1
would cost tail current and the power target, so the unity-gain line stays
open in signoff/pending.

The planted fault tests/faults/ota1_load_area.patch draws the load strips
(MBP, M3A, M3B, M4A, M4B) at a tenth of their width and length in both the
schematic and layout/ota1.tcl, so LVS still matches and the extracted netlist
carries the slip. The model bench then gives 75.6, 73.9, 76.5 and 77.2 dB of
SNDR at typ, slow, slow_cold and fast (85.3 dB at slow without it), so the
sndr row fails (signoff run of signoff/jacmod.toml with --only faults).

Drawn first OTA
~~~~~~~~~~~~~~~

ota1 is drawn. cells/ota1.sch is the one source of its netlist, and
layout/ota1.tcl draws its layout in Magic and writes build/layout/ota1.gds
and an abstract, build/layout/ota1.lef. The drawn cell is signed off in its
own configuration, signoff/ota1.toml, against the locked ota1 limits (phase
margin under integrator load, extracted, at every corner). signoff/jacmod.toml
gives ota1 its layout as well, so every bench of the modulator runs the
extracted cell.

Floorplan
^^^^^^^^^

The cell is 100.0 um wide and 186.2 um high (18,620 um2, ota1.area_um2 from
the lvs check). It is built in bands, from the bottom, and the P half sits on
the left of every band and the N half on the right:

=================  =========================================================
Band (y in um)     Contents
=================  =========================================================
0 to 13.4          VSSA rail with substrate ties, NMOS mirrors (MNB, M7, MB
                   with MT, M8, MC, MZB), VSSA rail
13.4 to 45.8       input pair in two rows, VSSA rail above
45.8 to 80.2       NWell with ties at both ends: loads and MBP in two rows,
                   VDDA rail
80.2 to 115.0      output stage in two rows with MZA, MX and MDP beside it;
                   MZ1, MZ2 and MZD in wells of their own; VDDA rail
117.4 to 162.6     Miller capacitors, CC1 left and CC2 right
163.4 to 186.2     CMFB: VSSA rail, NMOS switch row, PMOS switch row, VDDA
                   rail; CS1 and CR1 left, CCM in the middle, CR2 and CS2 right
=================  =========================================================

Both side edges carry VSSA on Metal1 and tie the VSSA rails together. The
VDDA rails stop 1.2 um short of the edges and are joined by the output stage
sources and by a Metal3 riser in the middle. Routing follows one pattern:
vertical Metal1 straps from every gate and diffusion contact, horizontal
Metal2 tracks, one net a track, and vertical Metal3 risers between the bands.
The risers run in the side margins, those of the P side and of VBP and IBN
on the left, those of the N side and of PG and ZG on the right. TAIL, CMG
and a VDDA riser run on the centre line, and the
TAIL track of each pair row lies between the FP and FN tracks, so FP and FN
see the same coupling to TAIL (10.5 and 9.8 fF).

Every port is labelled on Metal2 at a side edge, except VSSA on its Metal1
rail. INP, OUTP, IBN, VDDA, VCM and the four phases are on the left edge,
INN, OUTN, CMG and CMS on the right one.

Matching
^^^^^^^^

The input pair is a crossed quad. Each row holds one drain-sharing pair of
M1 fingers and one of M2, in the opposite order in the other row, so both
devices have their centroid in the middle of the quad in x and in y. A
dummy finger with gate, source and drain on TAIL closes each row end.

========  =====================================================================
Strip     Order (diffusion [gate] diffusion ...)
========  =====================================================================
pair, A   TAIL [dummy] TAIL [M1] FP [M1] TAIL [M2] FN [M2] TAIL [dummy] TAIL
pair, B   TAIL [dummy] TAIL [M2] FN [M2] TAIL [M1] FP [M1] TAIL [dummy] TAIL
loads     VBP [MBP] VDDA [3B] FP [3A] VDDA [4B] FN [4B] VDDA [4A] FN [4B] VDDA
          [3B] FP [3B] VDDA [dummy] VDDA, and above it the same gates with the
          FP and FN drains exchanged
tail      IBN [dummy] IBN [MB] VSSA [MT] TAIL [MT] VSSA ... TAIL [MT] VSSA [MB]
          IBN [dummy] IBN
output    VDDA [pair] VDDA ... twelve drain-sharing pairs in the order
          A B B A A B B A A B B A, and B A A B ... in the row above
========  =====================================================================

The loads are common centroid in both directions for M3 against M4 and also
for M3A against M4A alone. MB sits at both ends of the tail mirror. The CMFB
halves are mirror images, capacitors and switches alike, and each
transmission gate has its NMOS and PMOS one above the other on the same
diffusion straps. The output stage has no dummies, since its mismatch is
divided by the first-stage gain.

Finger widths
^^^^^^^^^^^^^

The kit's PMOS model falls off a cliff above a finger width of about
12.5 um. At the same Vsg a 30 um finger of 0.5 um length carries a
thirtieth of the current of six 5 um fingers, and a 24.5/7 finger 22 % less
per um than a 4.9/7 one. Up to 12.5 um the current per um stays within 4 %
of the 5 um finger at tt, ss and ff, cold and hot. NMOS current per um rises
smoothly with width, 12 % from 5 to 10 um at L = 2 um. We therefore draw
fewer fingers than the schematic's ng only where this costs nothing: PMOS
fingers of at most 12.5 um, and the NMOS mirrors at the schematic's own 5 um,
so that every mirror ratio holds. LVS compares total W and L only.

==============================  ==================  ======================
Device                          schematic W/L, ng   drawn fingers
==============================  ==================  ======================
M1, M2                          45/10, 9            4 of 11.25 um each
M3B, M4B                        73.5/7, 15          6 of 12.25 um
M3A, M4A, MBP                   24.5/7, 5           2 of 12.25 um
M5, M6                          300/0.5, 60         24 of 12.5 um
MZ1, MZ2                        40/0.5, 8           4 of 10 um
MZA                             30/0.5, 6           3 of 10 um
MDP                             17.6/2.5, 4         2 of 8.8 um
MB, MT1..MT4                    10/2, 2 each        2 and 8 of 5 um
M7, M8, MNB, MZB, MC, MX1,      any                 the schematic's fingers
MX2, MZD, CMFB switches
==============================  ==================  ======================

The extracted netlist holds 140 MOS devices (48 NMOS, 92 PMOS), 8 of them
shorted dummies, and 7 MIM capacitors, against 42 MOS instances and the
same 7 capacitors in the schematic. Most of the count is the output stage
(48 fingers).

Capacitor plates
^^^^^^^^^^^^^^^^

Magic draws a cap_cmim as the MIM layer over a Metal5 bottom plate, with a
Vmim field under a TopMetal1 top plate, and extracts it as cap_cmim with the
top plate first. Each top plate reaches Metal3 through a TopVia1 on a Metal5
island beside the plate and a Via4 and Via3 below it.

=========  ========  ===========  ==================================================
Capacitor  Top       Bottom       Reason
=========  ========  ===========  ==================================================
CC1, CC2   ZP, ZN    OUTP, OUTN   the output drives the bottom plate's substrate
                                  capacitance, the nulling node stays light
CS1, CS2   OUTP,     CMS          CMS is tied to CMG outside the cell, so the
           OUTN                   bottom-plate capacitance only adds to CCM
CR1, CR2   RPT, RNT  RPB, RNB     as in the schematic, RPB and RNB switch between
                                  CMS and IBN
CCM        CMG       VSSA         bottom plate on ground
=========  ========  ===========  ==================================================

Checks
^^^^^^

==============  ===============================================================
Check           Result (signoff run signoff/ota1.toml)
==============  ===============================================================
drc             no violation in the kit's KLayout deck (density and antenna
                rules not run); Magic's own DRC count is 0
lvs             match, 132 fingers merged to the 42 schematic MOS devices and
                the 8 shorted dummies dropped
pex             959.7 fF of wiring capacitance, capacitance only
lef             pass; build/layout/ota1.lef has the ports as pins and the rest
                as obstruction
faults          ota1_pair_crossover caught by lvs
spec            ota1_phase_margin met at every corner (Results below)
==============  ===============================================================

``make layout-rules`` reports no LU.b or wide-line violation on ota1.gds (12 N+
areas against 4 substrate ties). The only wide Metal1 lines are the 0.8 um
rails, and the Metal5 of each capacitor keeps 0.6 um or more to any other
Metal5.

ota1_loop reads the first stage through its gain, not through a device's
gm, and the noise split by device group runs only on the schematic
(``make ota1-noise-split``), because the extracted netlist names its devices
X0 to X146 and not as the schematic does.

The planted fault (tests/faults/ota1_pair_crossover.patch) gives the upper
pair row the lower row's gate order. Half of the INP fingers then drain into
FN and half of the INN fingers into FP, and LVS fails.

Extracted capacitance
^^^^^^^^^^^^^^^^^^^^^

Wiring capacitance per node, summed over the coupling and ground capacitors
of the extracted netlist (junctions and gate capacitance are in the device
models and not counted):

======  ========  ============================================
Node    Total     Largest parts
======  ========  ============================================
FP      104.9 fF  37.1 fF to VDDA, 18.8 fF to FN, 10.5 fF to TAIL
FN      109.0 fF  37.1 fF to VDDA, 18.8 fF to FP, 9.8 fF to TAIL
OUTP    86.7 fF   33.1 fF to VSSA, 19.9 fF to VDDA
OUTN    86.9 fF   36.1 fF to VSSA, 20.9 fF to VDDA
ZP, ZN  16.3 fF   7.5 fF to VSSA, 4.2 fF to the output
TAIL    88.8 fF   55.4 fF to VSSA
INP     66.5 fF   51.0 fF to VSSA
INN     64.1 fF   50.3 fF to VSSA
VBP     176.4 fF  133.9 fF to VDDA
PG      88.1 fF   45.8 fF to VDDA
CMG     32.6 fF   14.3 fF to VSSA
CMS     34.3 fF   11.6 fF to VCM, 11.2 fF to IBN
======  ========  ============================================

Magic's IHP rules give every poly area, gate area included, 87 aF/um2 to the
substrate. That is where most of the VBP, INP, INN and TAIL figures come
from (the load, pair and dummy gates), and it is under 1 % of the gate
capacitance that the model already has. FP and FN carry about 100 fF, against
the 5 fF that the schematic estimated, most of it on the long tracks and
risers to the loads, the output gates and the nulling devices.

Results
^^^^^^^

ota1_loop with the summing nodes at 0.85 V, each cell giving the extracted
figure first and the schematic one second. Both are ``signoff sim`` of
signoff/jacmod.toml, the schematic runs with ``--schematic`` (the schematic
without wire loads).

==========  ===============  ================  ===================  ===========  ===========
corner      dc_gain_db       phase_margin_deg  cm_phase_margin_deg  unity (MHz)  supply_ua
==========  ===============  ================  ===================  ===========  ===========
typ         72.76 / 72.70    71.69 / 72.07     63.01 / 62.85        3.59 / 3.57  73.6 / 73.1
slow        68.09 / 68.33    72.66 / 73.03     64.83 / 64.71        2.76 / 2.76  73.2 / 72.7
slow_cold   71.23 / 71.42    75.96 / 76.21     65.50 / 65.26        3.77 / 3.74  71.4 / 70.8
fast        77.76 / 77.34    70.29 / 70.66     60.36 / 60.13        4.59 / 4.55  74.2 / 73.7
==========  ===============  ================  ===================  ===========  ===========

The layout costs at most 0.4 degrees of phase margin and 0.2 dB of gain. The
extra 0.5 uA is the output stage, whose fingers of 12.5 um carry a little more
per um than the schematic's 5 um ones. With the extracted ota1, settling at
slow gives 297 ns (296.5 ns with the schematic ota1 in an earlier run of the
same deck), and the whole-circuit figures are under Whole circuit.

The extracted cell costs simulation time, because it has 140 PSP devices
where the schematic has 42 multi-finger ones. Runs side by side on one
thread each, at the same machine load, took 79 s against 60 s for settling
and 484 s against 402 s for the 40-clock startup at typ, about a fifth to a
quarter more.

The layout costs at most 0.4 degree of phase margin and 0.24 dB of gain, and
the locked 60 degrees hold with 8 degrees to spare at fast. ota1_noise at
slow on the extracted cell (a local copy of signoff/jacmod.toml that gives
ota1 its layout) gives 2.00e-11 V2 of flicker, 2.72e-11 V2 of sampled thermal
noise and 8.58e-11 V2 in all (85.6 dB of estimated SNDR), against 2.02e-11,
2.81e-11 and 8.69e-11 V2 on the schematic. These are .noise estimates.

Second OTA (ota2)
~~~~~~~~~~~~~~~~~

ota2 has the topology of ota1 with smaller devices, a 1 pF Miller capacitor
and a nulling resistor with its gate at VSSA. The signal runs from left to
right in its schematic (gain boost, first stage, Miller compensation, output
stage), and the reason for each size is written beside the device. The
capacitor sizes are written as 6e-6 rather than 6u so that xschem can print
each capacitance on the drawing. Every internal node has an estimated wire
load:

=============================  =======
Node                           Cw
=============================  =======
FP, FN, OUTP, OUTN             5 fF
TAIL, XCM                      3 fF
ZP, ZN                         2 fF
RPT, RPB, RNT, RNB             1 fF
=============================  =======

ota2_loop on the schematic netlist, summing nodes at 0.85 V:

============================  ======  ======  =========  ======
ota2_loop                     typ     slow    slow_cold  fast
============================  ======  ======  =========  ======
dc_gain_db                    65.4    57.3    64.8       69.8
phase_margin_deg (min 45)     80.0    88.6    104.1      74.4
cm_phase_margin_deg (min 45)  60.6    69.3    79.5       58.1
unity_gain_mhz                3.59    2.63    3.92       4.79
supply_ua (with IBN)          22.5    22.7    20.8       22.3
============================  ======  ======  =========  ======

ota2 draws 22.5 uA at typ with its IBN branch, against 20 uA in the budget.

Comparator (comparator)
-----------------------

The comparator is a clocked current-mode latch. An NMOS pair (M1, M2) at 5 uA of tail current drives two PMOS diodes, and each diode is mirrored 1:1.6 into one node of a cross-coupled NMOS latch (ML1, ML2). The mirror outputs are the latch's current sources, so each latch node is fed about 4 uA plus half the differential current. NMOS reset switches (MR1, MR2) hold both outputs low while RST is high. When RST falls at the start of P1, the outputs charge, meet the latch threshold, split and regenerate, and OUTP goes high when INP > INN.

Ports
~~~~~

.. list-table:: comparator
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply
   * - INP, INN
     - input
     - second integrator outputs, 0.6 V common mode, up to 0.4 V a side
   * - RST
     - input
     - P1B; high holds OUTP and OUTN low
   * - OUTP, OUTN
     - output
     - latch outputs, OUTP high when INP > INN
   * - IBN
     - input
     - 5 uA from the bias cell into the reference diode MB

Device sizes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Reason
   * - MB, MT
     - 4/2, 2 fingers
     - 1:1 tail, long L for matching
   * - M1, M2
     - 12/0.5, 4 fingers
     - weak inversion (gm/I 28.8 /V), 6 um2 a device for offset
   * - MPD1, MPD2
     - 2.5/1, 5 fingers
     - mirror diodes, gm/I 12 /V
   * - MPO1, MPO2
     - 4/1, 8 fingers
     - 1.6 x 2.5 uA = 4 uA a latch side
   * - ML1, ML2
     - 2/0.5, 2 fingers
     - latch, gm/I 17.9 /V at 4 uA
   * - MR1, MR2
     - 0.5/0.13
     - reset, kept small to keep the latch nodes light
   * - threshold inverters
     - PMOS 2/0.13, NMOS 0.3/0.13
     - trip point well above the latch common level

The gm/I values are from a DC operating point of single devices at tt and 27 C (a side run outside the benches).

Comparator sizing from the latch transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We size the latch from its three transient phases, as in the MIDAS transient-design report (chapter 5, the simple latch and its three transient phases). After the reset is released both outputs charge at Idc/C. Once they reach the latch threshold the devices start to conduct and the outputs approach the diode voltage along the tanh curve (square law) or, for our weak-inversion latch, along an exponential with the constant C nUT/Idc. Then the differential current Idiff starts the regeneration with pole (gm - go)/C, and the voltage difference grows as (Idiff/(gm - go)) exp(t (gm - go)/C). An NMOS-only latch pulls the winning output up with the mirror current alone, so we add a fourth term for that output slewing from the diode level to VDDA/2.

In weak inversion gm = Idc/(nUT), so every term is C/Idc times a voltage:

- charging: t1 = C (Vd - 2 nUT)/Idc
- approach to the lower node's diode level: t2 = (C/gm) ln((e^2 - 1)/(Idiff/(2 Idc)))
- regeneration until the losing side is 2 nUT down: t3 = (C/(gm - go)) ln(1 + 2 Idc/Idiff)
- slew of the winner: t4 = C (VDDA/2 - Vd)/Idc

Idiff/Idc = 2 tanh((gm/I)pair Vin/2) does not depend on Idc, so the decision time falls as 1/Idc, and it rises by 2 (C/gm) ln 10 for every decade less of input. go is a few percent of gm at the diode point and is left out. The table uses C from the first rise of OUTP (Idc/C between 0.1 V and 0.2 V) and Vd from the highest level that both outputs reach together, both from comparator_sweep on the schematic as it was before the layout, with an estimated 3 fF on OUTP and OUTN.

.. list-table:: 1 mV input, Idc 4 uA
   :header-rows: 1

   * - Quantity
     - typ
     - slow
   * - C a latch node
     - 14.4 fF
     - 14.6 fF
   * - Idc
     - 4.11 uA
     - 4.00 uA
   * - Vd
     - 0.32 V
     - 0.34 V
   * - nUT = I/gm of the latch device
     - 56 mV
     - 65 mV
   * - C/gm
     - 0.20 ns
     - 0.24 ns
   * - Idiff
     - 118 nA
     - 99 nA
   * - t1 + t2 + t3 + t4
     - 0.74 + 1.19 + 0.83 + 0.97 ns
     - 0.77 + 1.48 + 1.04 + 0.73 ns
   * - predicted, to OUTP at VDDA/2
     - 3.74 ns
     - 4.02 ns
   * - comparator_sweep, to OUTP at VDDA/2
     - 3.59 ns
     - 3.34 ns
   * - comparator_delay, RST to BIT (decision_ns), schematic
     - 4.30 ns
     - 4.35 ns

The slow column uses the gm/I of the slow corner (15.4 /V latch, 24.8 /V pair). The prediction is 4 % high at typical and 20 % high at slow. From OUTP at VDDA/2 to BIT takes another 1.0 to 1.2 ns, mostly the winning output climbing at Idc/C to the trip point of the threshold inverter.

``make comparator-sweep`` runs comparator_sweep at typ on today's schematic, which has no wire loads, and on the extracted comparator, and draws both in doc/comparator_sweep.png. Each prediction uses the C and Vd of its own run.

.. list-table:: comparator_sweep at typ
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - C a latch node (cap_ff)
     - 11.6 fF
     - 15.7 fF
   * - Idc at 5 uA of IBN
     - 4.11 uA
     - 4.11 uA
   * - decision at 1 mV, to OUTP at VDDA/2
     - 3.08 ns (predicted 3.00)
     - 3.94 ns (predicted 4.07)
   * - Idc from 1.17 to 14.9 uA, 1 mV
     - 10.79 to 0.86 ns
     - 13.87 to 1.10 ns
   * - 0.1, 1, 10 and 100 mV at 5 uA
     - 3.75, 3.08, 2.32, 1.30 ns
     - 4.77, 3.94, 2.97, 1.66 ns

Both netlists lie on straight lines through the origin of 1/Idc, and the prediction is within 5 % of the schematic and within 6 % of the extracted cell over the whole bias range. The plot uses C in every phase. A decade less input costs 0.7 to 0.8 ns on the schematic and 0.8 to 1.3 ns extracted. At 100 mV the pair is saturated and both runs are faster than the prediction. The phases of the extracted cell, with the coupling between its outputs, are worked out under Drawn comparator, Latch phases, below.

A failed measure keeps its old value, so the bench sets every event to -1
before it measures and checks each one before it prints a figure, and it
checks that every transient reached its end. A copy of the schematic run
with the 1 mV input point turned into -1 mV stopped with "comparator_sweep:
no reset edge or no OUTP decision at -1000 uV" and exit code 1, and the plot
then refuses the missing figure.

Because time goes as 1/Idc and only as the log of Idiff, we spend current on the latch and none on preamplification, as the report's design knowledge recommends (chapter 5, remarks on the simple latch, and chapter 6, design knowledge). The design goal of 10 ns at the slow corners would allow about half of today's Idc, but the comparator current is already inside its 15 uA budget and the margin covers the extracted layout.

Offset
~~~~~~

The offset is set by four pairs of devices, each referred to the input through the ratio of its gm/I to the pair's. The kit's mismatch cards give sigma(Vt) = 3.9 mV um for NMOS and 2.2 mV um for PMOS, divided by the square root of W L.

.. list-table:: Pelgrom estimate at typical
   :header-rows: 1

   * - Contribution
     - sigma of the pair difference
     - referred to the input
   * - input pair, 6 um2
     - 2.25 mV
     - 2.25 mV
   * - latch, 1 um2, gm/I 17.9 against 28.8
     - 5.52 mV
     - 3.43 mV
   * - PMOS mirrors, 2.5 and 4 um2, gm/I 12.2 against 28.8
     - 1.77 mV a side
     - 1.06 mV
   * - total
     -
     - 4.2 mV

comparator_offset over 30 mismatch samples at typ (netlist: schematic) gives a sigma of 3.18 mV, from -5.13 to +5.93 mV, against 8 mV. The estimate is 30 % above the measurement, which is about the uncertainty of a sigma from 30 samples. The latch is the largest term, so a larger latch would be the first step if more margin were needed. The extracted cell gives 2.26 mV at typ (Drawn comparator, Offset, below).

The bench finds the trip point of one sample by a 12-step binary search between -40 mV and +40 mV (20 uV resolution), each step one decision from a fresh operating point, and prints it with its sign. signoff keeps the sample's mismatch across the alterparam and reset of each step. The comparator outputs are loaded by 5 fF each in place of decision_logic, whose first, standard-cell version made every operating point 1.3 s long (18 s a sample). A sample now takes about 1 s.

Drawn comparator
~~~~~~~~~~~~~~~~

The comparator is drawn. cells/comparator.sch is the one source of its
netlist, and layout/comparator.tcl draws its layout in Magic. Both hold the
device sizes of the table above, unchanged. The drawn cell is signed off in
its own configuration, signoff/comparator.toml, against the locked comparator
limits, and signoff/jacmod.toml gives it its layout, so every whole-circuit
bench runs the extracted comparator.

Schematic
^^^^^^^^^

The schematic reads left to right: IBN and the tail mirror (MB, MT) on the
left, the input pair (M1, M2) above the tail, the PMOS diodes (MPD1, MPD2) over
the pair, then the mirror outputs (MPO1, MPO2), the cross-coupled latch (ML1,
ML2) and the reset switches (MR1, MR2), with OUTP and OUTN leaving on the
right. VDDA runs along the top and VSSA along the bottom. Every internal net is
a wire, and only the input pair's bodies are tied by label. The reason for each
size stands beside its device.

The schematic carries no estimated wire load, because the extracted layout
carries the wiring and LVS refuses ideal elements.

Layout
^^^^^^

The cell is 20.0 um wide and 24.3 um high (486 um2, comparator.area_um2 from
the lvs check). The output stage sits at the bottom, the PMOS mirrors in one
n-well above it and the input stage at the top:

.. list-table::
   :header-rows: 1

   * - Rows, from the bottom
     - Contents
   * - VSSA rail
     - 0.5 um Metal1 over a p+ substrate tie strip, joined to the top rail along the left edge
   * - reset and latch
     - MR1 under OUTP and MR2 under OUTN (W 0.5 um, L 0.13 um), the latch ML1, ML2 above them (W 1 um, L 0.5 um a finger)
   * - n-well, lower mirror row
     - MPO1, MPO2 (W 0.5 um, L 1 um a finger)
   * - n-well, middle rail
     - VDDA, 0.8 um Metal1 over an n+ well tie strip, with a VSSA shield on Metal2 along it
   * - n-well, upper mirror row
     - MPO1, MPO2
   * - n-well, upper rail and diodes
     - VDDA, 0.6 um, and the diodes MPD1, MPD2 (W 0.5 um, L 1 um a finger)
   * - input stage
     - the input pair M1, M2 (W 3 um, L 0.5 um a finger) in two rows, and the tail mirror MB, MT (W 2 um, L 2 um) beside it
   * - VSSA rail
     - as at the bottom

Each strip is one active area with shared diffusions:

.. list-table::
   :header-rows: 1

   * - Strip
     - Order (diffusion [gate] diffusion ...)
   * - latch
     - VSSA [dummy] VSSA [ML1] OUTP [ML1] VSSA [ML2] OUTN [ML2] VSSA [dummy] VSSA
   * - reset, two strips
     - VSSA [MR1] OUTP and OUTN [MR2] VSSA
   * - lower mirror row
     - VDDA [dummy] VDDA [1] OUTP [1] VDDA [2] OUTN [2] VDDA [2] OUTN [2] VDDA [1] OUTP [1] VDDA [dummy] VDDA
   * - upper mirror row
     - the same with 1 and 2 exchanged
   * - diodes
     - DP [dummy] DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN [2] VDDA [1] DP [1] VDDA [2] DN [dummy] DN
   * - input pair, lower row
     - TAIL [dummy] TAIL [M1] DP [M1] TAIL [M2] DN [M2] TAIL [dummy] TAIL
   * - input pair, upper row
     - TAIL [dummy] TAIL [M2] DN [M2] TAIL [M1] DP [M1] TAIL [dummy] TAIL
   * - tail mirror
     - IBN [MB] VSSA [MT] TAIL [MT] VSSA [MB] IBN

The input pair and the mirror outputs are common-centroid in two dimensions.
Each row is ABBA and the second row swaps the two devices, so a gradient in
either direction shifts both devices alike. The tail mirror is
common-centroid along its row, and the diodes nearly so: with five fingers
each, one finger of each shares no drain, and their centroids lie 0.1 finger
either side of the row's middle. Every strip except the tail mirror and the
reset ends in a dummy at each side. A dummy has gate, source and drain on one
net (TAIL in the pair, VDDA in the mirror outputs, VSSA in the latch, the end
finger's drain in the diodes), so it is shorted and drops out of LVS.

The latch gives each output the diffusion shared by its own two fingers, so
OUTP and OUTN see the same drain area. The price is that the latch is not
interdigitated, and the centroids of ML1 and ML2 lie 1.8 um apart. At this
size the random mismatch of the latch (5.5 mV for the pair of devices) is far
larger than any gradient over 1.8 um.

The latch and the reset sit directly under the mirror outputs. OUTP runs as one
Metal1 strap from its reset drain through its latch drain, and then on a
Metal3 riser over both mirror rows. OUTN does the same 1.8 um to the right,
with a VSSA riser between the two. Each mirror row takes OUTN on a Metal2 bus
under it and OUTP on one above it, so OUTP has the buses over the two rows
and OUTN the bus under the lower row and the one over the middle rail. The two
8.4 um buses lie on either side of the middle rail, with the VSSA shield
between them. Wires of OUTP and OUTN keep at least 1.5 um apart (1.4 um at
via pads). The risers cross all four buses alike, and they carry on down to
the OUTP and OUTN pins at the bottom edge. RST reaches the two reset gates
through two contacts, one under each output, and leaves down the middle.

The outputs are routed alike because the latch turns a difference in their
capacitance into offset. Both outputs charge at Idc/C out of reset, and 1 mV
of input gives only 3 % of differential current (Idiff/Idc = 2 tanh((gm/I)pair
Vin/2)), so 3 % more capacitance on one side acts like about 1 mV against it.
The lower OUTN bus reaches one pitch past its drains at each end, to balance
the upper rail and the diode bar beside the upper OUTP bus. Its length was set
with the nominal offset of the extracted cell at typ (the comparator_offset
deck as the model bench runs it, without mismatch), which went from +0.38 mV
to -0.01 mV.

DP runs down the left edge and DN down the right edge on Metal3, to the gate
bars of the diodes and of both mirror rows. The diodes' drains and the lower
pair row meet on two Metal2 buses, and the upper pair row reaches them on
Metal3. The pair's INN fingers share one poly bar between the two rows, and
its two INP bars meet in poly on the right of the pair.

Metal1 is wider than 0.3 um only in the two supply networks (rails and edge
straps), and the layout rule script finds their neighbours at 0.22 um or
more. Metal2 is wider than 0.39 um only at the 0.4 um via pads, no piece
longer than 1 um. The farthest n+ area outside the well (the bottom of the
lower pair row) lies 8.3 um from the top substrate tie strip, against 20 um
for LU.b.

Every port is labelled on metal in the top cell: VDDA on the middle rail at the
right edge, VSSA on the bottom rail, INP and INN on Metal2 at the left edge,
IBN on Metal2 at the right edge, OUTP and OUTN on Metal3 and RST on Metal2 at
the bottom edge.

The script contains only the cell's own coordinates and a few drawing aids (a
rectangle, a via, a poly contact, a contacted strip, a gate bar and a shorted
dummy). It is run from the project root with Magic in batch and writes
build/layout/comparator.gds and, with Magic's lef write,
build/layout/comparator.lef. layout/render.py draws doc/comparator_layout.png
from that GDS with the kit's layer colours.

Checks
^^^^^^

``signoff run signoff/comparator.toml`` ends in SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - 12 devices and 8 ports match (56 extracted fingers, the 12 shorted dummies dropped)
   * - lef
     - 8 pins, 20 by 24.3 um, no metal outside a PIN or OBS
   * - pex
     - 47.8 fF of wiring capacitance, capacitance only
   * - spec, decision_time
     - 4.69 ns at slow, 4.54 ns at slow_cold, at most 20 ns (comparator_delay, extracted)
   * - faults
     - open_outp_via caught by lvs

The planted fault (tests/faults/open_outp_via.patch) leaves out the via2 that
joins the OUTP riser to the OUTP bus over the lower mirror row, a slip that is
easy to make in a list of vias. LVS then finds that row's OUTP drains as a
separate net (12 nets in the layout against 11).

Extracted capacitance
^^^^^^^^^^^^^^^^^^^^^

Wiring capacitance per node, summed over all coupling and ground capacitors of
the extracted netlist (build/extracted/comparator.spice from ``signoff extract
signoff/comparator.toml comparator``). Junctions are not in it, since both
netlists give them through the device models.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Largest parts
     - Previous layout
   * - OUTP
     - 5.22 fF
     - 2.68 fF to VSSA, 0.98 fF to VDDA, 0.82 fF to OUTN, 0.63 fF to DP and DN
     - 9.0 fF, 5.1 fF of it to OUTN
   * - OUTN
     - 5.32 fF
     - 2.76 fF to VSSA, 0.94 fF to VDDA, 0.82 fF to OUTP, 0.70 fF to DP and DN
     - 9.6 fF
   * - DP
     - 14.3 fF
     - 6.9 fF to VDDA, 3.6 fF to DN
     - 13.1 fF
   * - DN
     - 14.2 fF
     - 6.1 fF to VDDA, 3.6 fF to DP
     - 12.1 fF
   * - TAIL
     - 5.7 fF
     - 2.3 fF to VSSA
     - 5.1 fF

The coupling between the outputs fell from 5.1 to 0.82 fF. Their capacitance
to ground rose a little (4.4 and 4.5 fF against 3.9 and 4.5 fF), mostly from
the shields and the risers that now reach the bottom edge. DP and DN settle
during P2, long before the reset is released, so their wiring does not enter
the decision time.

Latch phases
^^^^^^^^^^^^

The latch nodes OUTP and OUTN are the only nodes that move during a decision.
In the first two phases (charging out of reset, and the rise to the diode
level) both move together, so the OUTP to OUTN coupling carries no current and
the node capacitance is C, the cap_ff that comparator_sweep reads from the
first rise of OUTP. In regeneration the two move apart and the coupling counts
twice (Miller), so that phase sees C + 2 Cc. The schematic has no wiring, so
its latch nodes see C in every phase. The times use the formulas of the sizing
section above (1 mV, Idc at 5 uA of IBN).

.. list-table:: comparator_sweep, 1 mV
   :header-rows: 1

   * - Quantity
     - Schematic, typ
     - Extracted, typ
     - Schematic, slow
     - Extracted, slow
   * - C, phases one and two and the slew (cap_ff)
     - 11.6 fF
     - 15.7 fF
     - 11.6 fF
     - 16.0 fF
   * - Cc between OUTP and OUTN (extracted netlist)
     - 0
     - 0.82 fF
     - 0
     - 0.82 fF
   * - C + 2 Cc, regeneration
     - 11.6 fF
     - 17.4 fF
     - 11.6 fF
     - 17.6 fF
   * - Idc
     - 4.11 uA
     - 4.11 uA
     - 4.00 uA
     - 4.00 uA
   * - Vd (latch_common_v)
     - 0.323 V
     - 0.321 V
     - 0.341 V
     - 0.339 V
   * - C/gm, regeneration
     - 0.157 ns
     - 0.236 ns
     - 0.189 ns
     - 0.286 ns
   * - t1 + t2 + t3 + t4
     - 0.59 + 0.96 + 0.67 + 0.78 ns
     - 0.80 + 1.30 + 1.00 + 1.06 ns
     - 0.61 + 1.18 + 0.83 + 0.75 ns
     - 0.84 + 1.62 + 1.26 + 1.04 ns
   * - predicted, to OUTP at VDDA/2
     - 3.00 ns
     - 4.17 ns
     - 3.38 ns
     - 4.76 ns
   * - simulated
     - 3.08 ns
     - 3.94 ns
     - 2.83 ns
     - 3.71 ns

At typ the prediction is 3 % low on the schematic and 6 % high on the
extracted cell. At slow it is 19 and 28 % high, as on the schematic before
(the slow corner's gm/I from a single device overstates C/gm). The doubled
coupling now adds 0.10 ns to regeneration at typ. On the previous layout, C +
2 Cc was 25.7 fF, and with it the prediction for that cell becomes 4.61 ns
against the 4.73 ns it simulated, where C alone gave 4.03 ns. The coupling
was therefore most of what the previous layout cost.

Decision time
^^^^^^^^^^^^^

comparator_delay (signoff/jacmod.toml) measures from RST falling through
VDDA/2 to BIT crossing VDDA/2 behind decision_logic. It prints both
directions, decision_up_ns (BIT rising, the +1 mV decision after -0.8 V) and
decision_down_ns (BIT falling, the -1 mV decision after +0.8 V), and
decision_ns, the worse of the two, which the row judges. comparator_delay in
signoff/comparator.toml runs benches/comparator_delay_alone.sp, with the same
stimulus and definition but only the threshold inverters and the NAND latch of
decision_logic, copied device for device, and 2 fF on BIT.

.. list-table:: decision time at 1 mV, BIT rising / falling
   :header-rows: 1

   * - Bench (configuration)
     - Netlist
     - typ
     - slow
     - slow_cold
     - fast
   * - comparator_delay (jacmod)
     - schematic
     - 4.10 / 4.30 ns
     - 4.05 / 4.35 ns
     - 3.96 / 4.25 ns
     - 4.41 / 4.55 ns
   * - comparator_delay (jacmod)
     - extracted
     - 5.10 / 5.33 ns
     - 5.09 / 5.42 ns
     - 4.98 / 5.29 ns
     - 5.41 / 5.56 ns
   * - comparator_delay_alone (comparator)
     - schematic
     - 3.78 / 3.83 ns
     - 3.68 / 3.77 ns
     - 3.55 / 3.65 ns
     - 3.69 / 3.69 ns
   * - comparator_delay_alone (comparator)
     - extracted
     - 4.59 / 4.67 ns
     - 4.57 / 4.69 ns
     - 4.42 / 4.54 ns
     - 4.52 / 4.30 ns

In the jacmod runs decision_logic is its schematic with wire loads, and DOUT and
BIT show no glitch. The extracted cell decides in 5.42 ns at slow and 5.29 ns
at slow_cold, and its two directions lie within 6.5 % of each other at every
corner. As on the schematic, BIT falls a little later than it rises.

Layout attempts
^^^^^^^^^^^^^^^

The previous layout (25.0 by 21.2 um) had the latch at the bottom right and
the pins at the top right, OUTP and OUTN on parallel 0.4 um spaced buses and
risers, and OUTP on both end diffusions of the latch. It decided in 6.06 /
6.99 ns at slow and 5.87 / 6.68 ns at slow_cold (comparator_delay, BIT rising
/ falling). The redraw went through these steps, each run with comparator_delay
of signoff/jacmod.toml on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow
     - slow_cold
   * - 1
     - Today's floor plan. OUTP rose 6 um on Metal3 from the latch and OUTN 3.6 um from its lower bus, the output buses ran out 14 um to pins at the right edge, and RST ran out to the right. Wiring 4.7 fF on OUTP and 4.3 fF on OUTN, 1.2 fF between them.
     - +1 mV decided low, no figure (4.81 / 4.62 ns at 3 mV)
     - +1 mV decided low, no figure
   * - 2
     - Equal risers with a VSSA riser between them, VSSA shield over the middle rail
     - 5.88 / 5.17 ns
     - 5.32 / 5.17 ns
   * - 3
     - RST out over the VSSA rail, the reset strips lowered 0.3 um
     - 5.50 / 5.24 ns
     - 5.20 / 5.21 ns
   * - 4
     - Upper VDDA rail narrowed to keep off the upper OUTP bus
     - 5.37 / 5.27 ns
     - 5.14 / 5.23 ns
   * - 5
     - Pins on the risers at the bottom edge in place of the 14 um runs, RST down the middle, lower OUTN bus lengthened to a nominal offset of 0
     - 5.09 / 5.42 ns
     - 4.98 / 5.29 ns

Attempts 1 to 4 show the offset at work: the up decision, which OUTP must win,
was the slow one while OUTP carried more capacitance. The design failures
(doc/design_failures.rst) keep the first attempt.

Offset
^^^^^^

comparator_offset over 30 mismatch samples on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Range
   * - typ
     - 2.26 mV
     - -3.37 to +5.99 mV
   * - slow
     - 2.31 mV
     - -3.41 to +6.16 mV
   * - slow_cold
     - 2.24 mV
     - -3.27 to +6.03 mV
   * - fast
     - 2.24 mV
     - -3.33 to +5.87 mV

The limit is 8 mV. The previous layout gave 2.43 mV at typ and the schematic
3.18 mV. The netlists do not draw the same mismatch, because each finger of
the extracted netlist is its own device.

Model
^^^^^

The model bench lists the comparator among its cells, and signoff/jacmod.toml
gives the comparator its layout, so $SIGNOFF_NETLIST holds the extracted cell
("comparator, extracted by Magic" in the run's cells.spice). At typ the fit
reads comparator_decision_ns = 4.03 ns, comparator_tau_ns = 0.429 ns and
comparator_offset_mv = -0.01 mV from it (4.83 ns, 0.503 ns and -0.50 mV with
the previous layout). These model runs were made with the redrawn comparator
and the schematic ota1 (``signoff sim signoff/jacmod.toml model --corner C``):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - comparator_decision_ns
     - 4.03
     - 3.87
     - 3.46
     - 4.28
   * - comparator_tau_ns
     - 0.429
     - 0.473
     - 0.384
     - 0.413
   * - comparator_offset_mv
     - -0.01
     - -0.03
     - -0.01
     - -0.01
   * - sndr_db (8 seeds)
     - 86.12
     - 85.18
     - 86.87
     - 86.83

The model's tau is the same with the extracted ota1 (0.429, 0.473, 0.384 and
0.413 ns), and its current SNDR figures are in Real-number model, Results.
With both drawn blocks extracted the modulator bench counts 160 ones at typ,
slow_cold and fast and 161 at slow, and modulator_negative 64 at typ, as the
model does (Whole circuit).

Every bench of signoff/jacmod.toml and crossings/crossings.toml that holds
the comparator runs its extracted netlist: the whole-circuit benches,
settling, comparator_delay, comparator_offset, comparator_sweep and the
model's block runs. ``make comparator-sweep`` runs comparator_sweep on both
netlists.

Results
~~~~~~~

The decision_time row (at most 20 ns at slow and slow_cold) and its stretch row (at most 10 ns) are met on the extracted comparator (comparator_delay, table under Decision logic below). The bench decides -0.8 V, +1 mV, +0.8 V and -1 mV in four clocks, so each 1 mV decision follows the largest swing of the other sign and BIT toggles. The crossings of the specification's ranges are under Crossings below. A corner run takes about 18 s.

The comparator draws 13.2 uA while held in reset and 9.1 uA after a decision at typ (comparator_sweep), about 11 uA or 13 uW over a clock, against 15 uA. The 5 uA at IBN is counted in the bias cell.

Decision logic (decision_logic)
-------------------------------

0.30 to 0.39 V that both latch outputs reach before they split. Their outputs
set and reset a NAND latch that gives BIT, high when OUTP wins.

DOUT comes from a master-slave flip-flop of two transmission-gate latches
with clocked-inverter feedback. The master is transparent while P1 is high
and the slave while P1 is low, so DOUT takes BIT as P1 falls. The slave drives
DOUT through one inverter (3 um NMOS, 4.5 um PMOS) into 1 pF.

HOLD and UNIT pass through two latches of the same kind that are transparent
only while P2 is high, giving hold_l and unit_l with their complements. P2
rises only after P1D has fallen, so the sampling selects never see them
change.

Each select is one gate whose output is the complement, followed by one
inverter for the select itself. The selects of the P1D phase have P1D as an
input, and those of the P2D phase have P2D, so none can be high outside its
phase. BIT changes only early in P1, while P2D is low.

.. list-table:: selects
   :header-rows: 1

   * - Select
     - Gate (complement output)
     - Load a side
   * - SIN
     - NAND of P1D and not hold_l
     - 180 fF
   * - SCM
     - NAND of P1D and hold_l
     - 180 fF
   * - SIN0
     - NAND3 of P1D, not hold_l, not unit_l
     - 120 fF
   * - SCM0
     - NAND3 of P1D, hold_l, not unit_l
     - 120 fF
   * - DP
     - NAND of P2D and BIT
     - 480 fF
   * - DN
     - NAND of P2D and not BIT
     - 480 fF
   * - SP0
     - AND-OR-invert of (P2D, BIT) and (P1D, unit_l)
     - 120 fF
   * - SN0
     - NAND of P2D and not BIT
     - 120 fF

The select gates load P1D with about 26 fF and P2D with about 32 fF at typ
(charge drawn over a 1 ns input ramp in a side run). With the 20 fF and 10 fF
of routing that jacmod_core adds, that stays within the 45 fF that the phases
testbench puts on each.

The decision_logic testbench (benches/decision_logic.sp) drives the cell
alone with ideal phases at a 200 ns clock, in the edge order of phase_gen
(P1, P1D 3.5 ns later, P2 2.5 ns after P1D falls, P2D 3.5 ns after P2), with
the select loads of the table above and 1 pF on DOUT. The comparator outputs
both rise to 0.39 V out of reset, the highest common level of comparator_delay,
and then OUTN wins in even clocks and OUTP in odd ones. HOLD and UNIT run
through all four combinations over clocks 1 to 8, each changed in the middle
of P2 before its first clock and pulsed to the other level for 5 ns in the
middle of every P1.

In every clock the bench reads all sixteen selects and complements before
P1D rises, three times in P1D (once inside the HOLD and UNIT pulse), just
before P1D falls, between the phases and three times in P2D, and compares
each with the function in the table below. It also reads BIT in the middle of
P1, DOUT before and after P1 falls, and checks over the whole run that no
select of the P1D phase (SIN, SCM, SIN0, SCM0) is high together with one of
the P2D phase (DP, DN, SN0). SP0 belongs to both phases by design. The
figure select_errors counts every miss, and its own row in
signoff/jacmod.toml allows none at every corner. A run makes 1259 checks and
takes about 20 s.

.. list-table:: decision_logic, netlist: schematic
   :header-rows: 1

   * - Corner
     - select_errors
   * - typ, slow, slow_cold, fast
     - 0

A side run gave the slowest 10 to 90 % select edge
under these loads as 0.80 ns at slow, 0.76 ns at slow_cold, 0.54 ns at typ
and 0.36 ns at fast, and DOUT took 2.2 ns into 1 pF at slow.

The bench carries the planted circuit fault of signoff/jacmod.toml
(tests/faults/decision_logic_sin_on_p1.patch): the NAND gate of SIN takes P1
in place of P1D, a slip between two phase labels. SIN then rises with P1,
before P1D, and falls before P1D does. In a copy of the tree with the patch
applied, decision_logic printed select_errors = 18 at typ, every miss a read
of SIN or SINB just before P1D rises or just before it falls.

.. list-table:: select function
   :header-rows: 1

   * - hold_l
     - unit_l
     - High in P1D
     - High in P2D, BIT = 1
     - High in P2D, BIT = 0
   * - 0
     - 0
     - SIN, SIN0
     - DP, SP0
     - DN, SN0
   * - 1
     - 0
     - SCM, SCM0
     - DP, SP0
     - DN, SN0
   * - 1
     - 1
     - SCM, SP0
     - DP, SP0
     - DN, SN0
   * - 0
     - 1
     - SIN, SP0
     - DP, SP0
     - DN, SN0

.. list-table:: comparator_delay, comparator extracted, decision_logic schematic
   :header-rows: 1

   * - Corner
     - decision_ns
     - schematic comparator
     - dout_glitches
     - bit_glitches
     - latch_common_v
   * - typ
     - 5.33
     - 4.30
     - 0
     - 0
     - 0.32
   * - fast
     - 5.56
     - 4.55
     - 0
     - 0
     - 0.30
   * - slow
     - 5.42
     - 4.35
     - 0
     - 0
     - 0.34
   * - slow_cold
     - 5.29
     - 4.25
     - 0
     - 0
     - 0.39

The schematic column has no wire load on the comparator, whose drawn
schematic dropped its estimates, and 2 fF on every internal node of
decision_logic with 3 fF on BIT. The extracted comparator adds about 1.0 ns,
mostly the wiring capacitance of its latch nodes (Drawn comparator, above,
which also gives both directions).

The bench prints no figure unless BIT and DOUT read 0, 1, 1, 0 in the middle
of the P2 phase of the four clocks, so a missing or stuck DOUT cannot pass as
a negative glitch count. A copy of the bench with DOUT tied to ground through
1 ohm stopped with "comparator_delay: BIT or DOUT is not 0, 1, 1, 0 in clock
1" and exit code 1 at typ, and signoff reported the decision_time row as not
measured.

Bias (bias)
-----------

IBIAS enters in a diode-connected NMOS stack (MNIN with the cascode MNCIN,
five fingers each), which is mirrored with one finger into a 1 uA leg. That
leg feeds the PMOS diode MPREF, and three five-finger PMOS (L = 4 um) source
5 uA each out of IB_OTA1, IB_OTA2 and IB_CMP. Running the PMOS diode at 1 uA
keeps the whole bank at 16 uA of VDDA current.

The NMOS cascodes hold the drain of the 1 uA leg at the input diode's drain
voltage. Without them the leg sees 0.3 to 0.5 V more drain voltage than the
diode, and even at L = 4 um the outputs ran 4 to 19% high over the corners.
IBIAS sits at 0.55 to 0.72 V.

.. list-table:: bias
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply
   * - IBIAS
     - input
     - 5 uA from the bench into the NMOS diode stack
   * - IB_OTA1, IB_OTA2, IB_CMP
     - output
     - 5 uA each into the blocks' NMOS diodes

.. list-table:: bias outputs into the OTA's 10/2 um diode (IB_OTA2 forced to 0.6 V)
   :header-rows: 1

   * - Corner
     - IB_OTA1 (uA)
     - IB_OTA2 at 0.6 V (uA)
     - IB_CMP (uA)
     - VDDA current (uA)
   * - typ
     - 4.99
     - 4.95
     - 4.98
     - 15.9
   * - slow
     - 4.95
     - 4.92
     - 4.95
     - 15.8
   * - slow_cold
     - 4.93
     - 4.89
     - 4.92
     - 15.7
   * - fast
     - 5.03
     - 4.99
     - 5.02
     - 16.0

The bias figures come from a short operating-point run outside the project's
benches, with the bench's IBIAS source (5 uA, 10 Mohm, 2 pF). IB_CMP fed a
4/2 um diode like the comparator's.

Test-mode logic
---------------

jacmod_test (rtl/jacmod_test.sv) runs the self-test. It is clocked by CLK, cleared while TEST is low, and drives HOLD and UNIT into the decision logic and the result onto SO. The decision logic passes HOLD and UNIT through latches that are transparent in P2, so a level set after a rising edge reaches the input units in the P1 after the next one.

.. list-table:: jacmod_test
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - modulator clock, 512 kHz, high in P1
   * - TEST
     - input
     - asynchronous, low clears the controller and a rising edge starts one test
   * - DOUT
     - input
     - modulator output, changes as CLK falls
   * - HOLD
     - output
     - every input unit samples VCM
   * - UNIT
     - output
     - unit 0 samples VREFP and VREFN
   * - SO
     - output
     - start bit, count A, count B and PASS, then PASS until TEST falls

Sequence and frame
~~~~~~~~~~~~~~~~~~

TEST low clears every register at once, and its release passes a two-stage synchronizer, so the controller leaves reset on the second rising edge of CLK after TEST rises and asserts HOLD on the third. We number the rising edges from the first one after TEST rises. The controller samples DOUT on rising edges, half a clock after DOUT has changed.

.. list-table:: one test, rising edges counted from the rise of TEST
   :header-rows: 1

   * - Edges
     - State
     - HOLD, UNIT
   * - 1 to 2
     - reset release
     - 0, 0
   * - 3
     - start, HOLD set
     - 0, 0
   * - 4 to 19
     - settling, every unit at VCM (16 clocks)
     - 1, 0
   * - 20 to 147
     - count A over 128 clocks, UNIT set on edge 147
     - 1, 0
   * - 148 to 163
     - settling, unit 0 on the references (16 clocks)
     - 1, 1
   * - 164 to 291
     - count B over 128 clocks, HOLD and UNIT cleared on edge 291
     - 1, 1
   * - 292 to 309
     - frame on SO
     - 0, 0
   * - 310 on
     - PASS held on SO until TEST falls
     - 0, 0

SO changes on the falling edge, so a tester reads each bit on the next rising edge. The frame is 18 bits, first bit first:

.. list-table:: frame on SO
   :header-rows: 1

   * - Bits
     - Content
   * - 1
     - start bit, always 1
   * - 2 to 9
     - count A, MSB first
   * - 10 to 17
     - count B, MSB first
   * - 18
     - PASS: 1 when 12 <= B - A <= 20

With a typical modulator, A is 64 and B is 80 (one unit of four on the references adds 0.25 FS, so 16 more ones in 128). The difference is taken in 9 bits with sign, so a B below A fails. A whole test takes 309 clocks to the end of the frame (604 us).

The controller has no power-on reset. If TEST is high while VDDD rises, the registers start anywhere and SO can show anything, possibly PASS, until TEST has been low once. The datasheet therefore asks for TEST low while VDDD rises and for two clocks after, and a tester that cannot promise that pulses TEST low before a test.

Logic benches
~~~~~~~~~~~~~

Two Icarus benches (iverilog -g2012) check the controller. tb/logic.sh compiles and runs both and prints failures (every failed check of both benches) and unknown_outputs (from the reset test). A bench that doesn't compile, stops before its last line or meets a runtime error of vvp fails the script.

The reset test (tb/jacmod_test_reset_tb.sv) starts with TEST low and the clock running from time zero and every register unknown. TEST is low from its declaration, so no falling edge of TEST is ever seen and the clear must come from the level of TEST at the first clock edges. From the second rising edge on, HOLD, UNIT and SO are looked at 1 ns after every clock edge and at every change, and every x or z counts as one unknown output. TEST then rises at six phases of the clock (among them about 0.5 ns either side of the falling edge and about 1 ns before a rising one), each test runs to its end, and TEST is also dropped for 200 ns in the middle of a test. Every output must be 0 1 ns after TEST falls.

The bench around the model (tb/jacmod_test_tb.sv) connects the controller to the real-number model of the modulator (model/jacmod_model.sv), or to a DOUT pattern that the bench drives on the falling edges where exact counts are needed. For every test it records HOLD, UNIT, SO and DOUT 1 ns before each rising edge and then checks:

- HOLD high exactly from edge 4 to 291 and UNIT exactly from edge 148 to 291, as in the table above
- SO low until the start bit on edge 292
- A and B in the frame equal to the ones that the bench itself counted on DOUT at edges 20 to 147 and 164 to 291
- PASS equal to 12 <= B - A <= 20 from the bench's own counts, and equal to the verdict listed for the case
- SO held at PASS for the 16 clocks after the frame
- HOLD, UNIT and SO all 0 1 ns after TEST falls, and no x or z on them or on DOUT

The DOUT patterns put their ones at window positions 1 to N and drive 1 outside both windows, so a window moved by one edge either way changes its count. Windows of 127 or 128 ones get 0 outside instead.

.. list-table:: cases of the bench around the model
   :header-rows: 1

   * - Case
     - DOUT
     - Expected PASS
   * - power-up with TEST high, DOUT unknown for 3 clocks, 400 clocks unjudged, TEST low for half a clock, then one test
     - pattern, A 64, B 80
     - 1
   * - VIN -0.45, -0.1, 0, +0.25 and +0.45 V for 64 clocks, then one test each
     - model, typical parameters, seed 1
     - 1
   * - B - A of 11, 12, 20 and 21 (A 64)
     - pattern
     - 0, 1, 1, 0
   * - A 85, B 101 and A 15, B 27 (other bit patterns in the frame)
     - pattern
     - 1, 1
   * - A 80, B 68 (B below A), A 0, B 128 and A 128, B 0
     - pattern
     - 0
   * - A 0, B 16 and A 112, B 128 (empty and full windows)
     - pattern
     - 1
   * - TEST low for 300 ns after edge 2, 10, 60, 150, 200, 295 and 320 (every state), then a full test from its rise
     - pattern, A 70, B 86
     - 1
   * - TEST low for 2.5 clocks after edge 100, then a full test
     - pattern, A 70, B 86
     - 1
   * - unit0_weight 0.5 and 2.0 (separate runs), VIN 0 and +0.3 V
     - model
     - 0

The power-up case is R6 of the design review (TEST high at power-up): whatever the controller does before TEST is pulsed low is not judged, but the test after the pulse must be clean, and the bench ends on a time-out of 40,000 clocks if anything hangs.

Results (bench logic, no analog corner, netlist: RTL with the real-number model, signoff sim at typ): failures = 0 and unknown_outputs = 0 over 29 tests and the reset test. The model gave A = 64 and B = 80 at every input with typical parameters, A 64 and B 73 (VIN 0 V) or A 63 and B 73 (+0.3 V) with unit0_weight 0.5, and A 64 and B 89 or 90 with unit0_weight 2.0. Both benches run in about 4 s.

The planted fault tests/faults/jacmod_test_pass_window.patch turns the lower PASS limit into B - A > 12. The bench catches it with failures = 4: the two tests with B - A of exactly 12 report PASS 0, against both the bench's own verdict and the listed one. signoff's faults check reports it caught by spec:logic_bench_failures with 4.

Other slips were tried on a copy of the RTL while the bench was written, none of them kept: one synchronizer stage left out, count A one clock short, one clock more of settling, the upper PASS limit taken as B - A < 20, A and B swapped in the frame, SO launched on the rising edge and UNIT never set were each caught (2 to 175 failures). Leaving count A or the state out of the clear was caught as well, the first also by the reset test (573 unknown outputs).

Real-number model (jacmod_model)
--------------------------------

jacmod_model (model/jacmod_model.sv) models the modulator one clock at a
time. It takes its parameters from block runs of ota1, ota2 and the comparator
at the same corner, and it carries the noise of the first integrator as
seeded sources sized from .noise runs. The SNDR, dynamic range and ones
densities of the model rows come from it. The same source runs in Icarus 13
(``iverilog -g2012``, no warnings) and in Verilator 5, and both give the same
bitstream bit for bit. A 2^16-clock record takes 22 s in Icarus and 0.2 s in
Verilator, so the model bench uses Verilator.

Ports
~~~~~

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
clk     in         CLK: P1 while high, P2 while low
vin     in (real)  VINP - VINN in volts, full scale +/-0.5 V
hold    in         HOLD: every input unit samples VCM
unit    in         UNIT: unit 0 samples VREFP/VREFN (+0.5 V differential)
dout    out        DOUT: 1 for a positive input, changes as CLK falls
======  =========  ==========================================================

HOLD and UNIT pass through a latch that is transparent while CLK is low, as
in decision_logic, so the level at the end of P2 acts in the following P1.
With UNIT high, unit 0 samples the references whatever HOLD is. Units 1 to 3
sample VCM while HOLD is high and VIN otherwise. With HOLD and UNIT high the
loop sees +0.25 FS (density 0.625), with HOLD alone 0 FS (0.5).

Parameters are read at time zero from the file named by
``+model_params=FILE``, one ``name value`` pair a line. A name the file
leaves out keeps its typical default, and an unknown name ends the run with
$fatal. ``+model_seed=N`` (default 1) seeds the noise. ``unit0_weight`` is
the capacitance of unit 0 relative to each of the other three, so a bench
can move count B of the self-test as a mismatched unit would. With
unit0_weight = 1.2, HOLD and UNIT high the density is 0.644 (1024 clocks,
noise off) where 1.2/4.2 of full scale predicts 0.643.

Equations
~~~~~~~~~

Each clock runs in three steps.

1. As CLK rises the comparator decides on the second integrator output y2
   against its trip point (comparator_offset_mv). Its decision time is
   t = t1mV + tau ln(1 mV/abs(y2 - offset)). If t exceeds the P1 time, both
   latch outputs stay below the threshold inverters and the SR latch keeps
   the previous bit.
2. As CLK falls DOUT takes the bit, and the input units take their sampled
   values. Unit k carries the charge C_k (x_k - vdac) with vdac = +/-0.5 V
   by the bit, C_0 = unit0_weight x 0.5 pF and C_1..3 = 0.5 pF.
3. The P2 transfer of both integrators, each by charge conservation on its
   summing node with a finite OTA gain A:

   y[n+1] = (y[n] (Ci + (Ci + Cp)/A) + q) / (Ci + (Ci + Cs + Cp)/A)

   with Ci1 = 4 pF, Cp1 = 0.2 pF, Cs1 = the sum of the units, and Ci2 =
   0.5 pF, Cs2 = 0.25 pF, Cp2 = 0.05 pF. The second integrator takes
   q = Cs2 (y1 - vdac) with y1 as it was at the end of P1, so both stages
   delay. OTA1's gain follows the fitted curve
   gain_db(v) = g0 + c2 v^2 + c4 v^4 of the differential output, held at
   its value at the edge of the fitted range (0.8 V). The step from y[n] to
   the target then settles in the P2 time less p2_delay_ns (5 ns, the
   switch delay) through a two-pole loop with the measured crossover wc and
   phase margin. Where the linear rate abs(step) wc would exceed the slew rate,
   the output first slews for abs(step)/SR - 1/wc. A phase margin of 90 degrees
   or more is settled as one pole at wc. The output is clipped at the
   largest differential level where ota1_swing still finds 20 dB of gain.

Noise
~~~~~

Every noise source of the model is a .noise estimate, and so is every noise
figure that the model produces (SNDR, DR). ngspice has no periodic noise
analysis, and the kit's devices are silent in a transient. The model adds,
each clock, to the sampled input of the first integrator:

===========================  ===============================================
Source                       Size
===========================  ===============================================
kT/C, sampling and transfer  4kT/Cs1 a sample (2 x 2kT/Cs1 differential),
                             Cs1 from the unit capacitors, T of the corner
OTA1 thermal                 thermal_sampled_v2 of ota1_noise times OSR 256
                             a sample, white
OTA1 flicker                 flicker_v2 of ota1_noise (8 Hz to 1 kHz), from
                             a bank of 19 one-pole sections, three a decade
                             from 0.1 Hz to 100 kHz, each started from its
                             stationary spread
kT/C of Cs2                  4kT/Cs2 at the second integrator's input
===========================  ===============================================

The flicker bank's drive is scaled at time zero by integrating its exact
discrete-time density from 8 Hz to 1 kHz, so its in-band power equals the
.noise figure. The generator is a 64-bit xorshift with Box-Muller, written in
the model so that Icarus and Verilator give the same sequence. OTA2 noise and
comparator noise are not modelled. Both are shaped by the first integrator,
and the budget in the JACMOD architecture (Budgets) gives them and the quantization
noise 0.4e-11 V2 together.

Parameter fit (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The command bench ``model`` (python/jacmod/model_bench.py) runs, at its
corner, eight block decks through the corner's $SIGNOFF_HEADER and the
cells in $SIGNOFF_NETLIST (the extracted ota1 and comparator, the schematic
ota2). Each deck runs in ngspice on one thread. It then fits the
parameters, writes them to model_params.txt in the run folder, builds the
model with Verilator and runs it.

===================  ===============================  ==========================
Deck                 Parameters                       Note
===================  ===============================  ==========================
ota1_loop            ota1_gain_db, ota1_unity_mhz,    the bench of the ota1 rows
                     ota1_phase_margin_deg
ota1_swing           ota1_gain_c2, ota1_gain_c4,      least squares of gain in
                     ota1_swing_v, ota1_clip_v        dB over abs(vod) <= 0.8 V
ota1_noise           noise_ota1_thermal_v2,           .noise estimates
                     noise_ota1_flicker_v2
model/ota1_slew      ota1_slew_v_us                   0.8 V output step
ota2_loop            ota2_gain_db, ota2_unity_mhz,
                     ota2_phase_margin_deg
model/ota2_slew      ota2_slew_v_us                   0.8 V output step
comparator_offset    comparator_offset_mv             nominal cell, no mismatch
model/comparator\_   comparator_decision_ns,          comparator alone, 5 fF
decision             comparator_tau_ns                loads, 1 mV and 10 mV
===================  ===============================  ==========================

The slew decks step the Cs bottom plates by 1.6 V differential under the
integration-phase load of ota1_loop and ota2_loop, so the output moves by
0.8 V, more than any step in operation (0.5 V at most). The step first kicks
the output the other way through Ci, so the figure is the largest slope
toward the final value over 5 ns. Neither OTA slews at this step. The
output recovers from the kick with the closed-loop time constant 1/wc
(about 28 ns at typ), so the figure is a linear rate and a lower bound
on the slew rate. The model therefore never slews in operation, which is
what these benches show. tau is (t1mV - t10mV)/ln 10.

A block run that exits non-zero, a missing figure, a figure that is not a
number, the zeros and 1 V2 that the benches print from a bad operating
point, an output step off by more than 10 %, a swing sweep with one sign
and a model run that writes fewer bits than asked all stop the bench with
exit code 1. The model itself stops with $fatal on an unknown parameter or
an integrator state that is not a number.

The bench prints density_quarter and density_negative_half (decisions 15
to 270, integrators at zero, the decisions that modulator.sp and
modulator_negative.sp count), sndr_db for a -6 dBFS 250 Hz tone with its
worst seed, dr_db, the sweep points, the largest stable input, the overload
recovery, every fitted parameter under its own name, ota1_settle_ns
(the model's own settling time of a 0.5 V step to 0.1 %, for comparison with
the settling bench), and ktc_v2 and noise_total_v2 of ota1_noise.

Spectrum, SNDR and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each SNDR record is 2^18 clocks (0.512 s) of jacmod_model output, taken
after 1024 settling clocks, as +1 and -1. At 512 kHz a bin is 1.953 Hz and
the 250 Hz tone falls exactly on bin 128. The record is windowed with the
4-term Blackman-Harris window, whose main lobe is 4 bins to each side, so
the DC lobe covers bins 0 to 4 (up to 7.8 Hz).

==========================  ==================================================
Item                        Value
==========================  ==================================================
record                      2^18 clocks after 1024, 1.953 Hz a bin
first counted bin           5 (9.8 Hz), the first clear of the DC lobe
last counted bin            512 (1000 Hz)
signal                      the tone's main lobe, bins 124 to 132
noise and distortion        every other bin from 5 to 512, harmonics included
filled bins                 none
seeds                       1 to 8, the same at every corner
==========================  ==================================================

spectrum.py refuses a record whose DC lobe does not end below 10 Hz, so
anything shorter than about 2^17.6 clocks (2^16 and 2^17 included) gives no
figure. The noise under the tone's nine bins is not counted. For white noise
that is 9 of 508 bins, or 0.08 dB in the SNDR's favour.

The bench runs the -6 dBFS tone with each of the eight seeds. It averages
the signal power and the noise-and-distortion power over the seeds and
prints the SNDR of those means as sndr_db. Each seed's own SNDR is also
computed, and the lowest is printed as sndr_worst_seed_db, with the seed
as sndr_worst_seed. The worst seed's record is copied to dout_sndr.txt, so
make model-spectrum draws the worst seed.

Dynamic range
^^^^^^^^^^^^^

The amplitude sweep runs 20 levels from -100 to +1 dBFS (every 10 dB up to
-10 dBFS, then -6, -4, -3, -2, -1.5, -1, -0.5, 0, +0.5 and +1 dBFS), each
with the same eight seeds and the same record as the SNDR. Each level's
SNDR is again taken from the seed-averaged powers. A line of unit slope is
fitted through the levels from -80 to -20 dBFS, and dr_db is the mean of
SNDR minus level over those points, so the range runs from where the line
crosses 0 dB SNDR to full scale. The sweep is refused if its slope there is
more than 0.2 off unity. dr_worst_seed_db is the same fit made on each seed
alone, the lowest of the eight.

Below -80 dBFS the tone is less than 20 dB over the median noise bin, so
its presence cannot be checked. Those two points (-90 and -100 dBFS) are
measured without the check and are used only for the curve. Above -20 dBFS
a level whose tone is lost counts as collapsed and prints no sweep figure.
The bench writes the sweep to sndr_amplitude.txt in its run folder (level,
seed-averaged SNDR, worst-seed SNDR), and make model-sndr-amplitude draws
doc/model_sndr_amplitude.png from the four corners' tables.

Largest stable input
^^^^^^^^^^^^^^^^^^^^

The largest stable input is the highest sweep level reached by walking up
from the level of peak SNDR until a level first falls more than 6 dB below
that peak. The level just before that one is printed as
largest_stable_input_dbfs. If no level above the peak collapses, the sweep
has not found the edge and the bench fails rather than print the top of
the sweep. With the present sweep the figure has a resolution of 0.5 dB
near full scale.

Overload recovery
^^^^^^^^^^^^^^^^^

Each seed runs 1024 clocks at 0 FS, then 1.0 FS (0.5 V) for 64 clocks,
then 1024 clocks at 0 FS, all from integrators at zero. The output is
taken as normal when every 16 consecutive bits hold 7 to 9 ones (8 is the
mean at 0 FS). The recovery is the number of clocks from the first clock
after the overload to the first clock from which every 16-bit window
starting there or later is normal. It must stay normal for at least the
last 256 clocks of the record, and the last 512 clocks before the overload
must be normal too, or the bench fails. overload_recovery_clocks is the
worst of the eight seeds and overload_recovery_mean_clocks their mean.

A range taken from each seed's own stretch before the overload was tried
first. At 0 FS the loop settles in one of several idle patterns (1010 gives
8 ones in every window, others 7 to 9), and after the overload it may come
back in another one, so at fast one seed never "recovered" by that range.

Densities and agreement with the transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Decision n is the comparator decision taken at rising edge n of CLK,
counted from 0 at the first edge. DOUT takes it as CLK falls, so the level
that bitstream.py reads at rising edge n is decision n - 1. The transistor
benches read rising edges 16 to 271, which are decisions 15 to 270.
jacmod_model_tb writes decision skip + k on line k, and the bench runs
the density cases with skip = 15 and 256 clocks, which are also decisions
15 to 270.
Both windows come from bitstream.counted_decisions(). The densities use
seed 1.

Capacitors
^^^^^^^^^^

The model's capacitors are the nominal drawn values and are written so in
model_params.txt, below the fitted parameters, under a comment line:
cs1_unit_pf 0.5, ci1_pf 4.0, cp1_pf 0.2, cs2_pf 0.25, ci2_pf 0.5,
cp2_pf 0.05. The drawn sizes at the kit's typical 1.5 fF/um2 and
40 aF/um give 0.500 pF for an 18.2 um unit, 4.00 pF for eight of them,
0.250 pF for the 12.86 um Cs2 and 0.496 pF for two 12.8 um Ci2 halves. The
MIM corner scales every capacitor alike (0.9 or 1.1 of the area
capacitance), which keeps the loop's ratios, so the corner moves only kT/C,
by 10 %, about a third of the in-band noise. A parameter named both fitted
and nominal stops the bench.

Results
~~~~~~~

``signoff sim signoff/jacmod.toml model --corner C -j 1 --out
build/signoff/final-model-C``, ota1 and the comparator extracted, ota2
schematic. Every noise-dependent figure is a .noise estimate.

===============================  =========  =========  =========  =========
figure                           typ        slow       slow_cold  fast
===============================  =========  =========  =========  =========
density_quarter                  0.625      0.625      0.625      0.625
density_negative_half            0.250      0.250      0.250      0.250
sndr_db (min 80, 8 seeds)        86.19      85.25      86.98      86.88
sndr_worst_seed_db (seed 6)      85.45      84.66      86.31      86.38
dr_db (stretch, 90)              92.20      91.36      92.92      92.98
dr_worst_seed_db (seed 6)        91.64      90.71      92.42      92.47
peak SNDR of the sweep (dB)      88.5       89.3       89.7       89.1
largest_stable_input_dbfs        -1         -1         -1         -1
overload_recovery_clocks         1          7          1          0
overload_recovery_mean_clocks    0.13       1.00       0.13       0
ota1_gain_db                     72.8       68.1       71.2       77.8
ota1_gain_c2 (dB/V2)             -3.19      8.26       1.44       -3.82
ota1_gain_c4 (dB/V4)             -0.43      -38.5      -16.2      0.50
ota1_clip_v                      0.850      0.849      0.850      0.850
ota1_unity_mhz                   3.59       2.76       3.77       4.59
ota1_phase_margin_deg            71.7       72.7       76.0       70.3
ota1_slew_v_us                   49.4       28.4       33.2       81.1
ota2_gain_db                     65.4       57.3       64.8       69.8
ota2_unity_mhz                   3.59       2.63       3.92       4.79
ota2_phase_margin_deg            80.0       88.6       104.1      74.4
ota2_slew_v_us                   64.6       47.3       46.9       61.3
comparator_offset_mv             -0.01      -0.03      -0.01      -0.01
comparator_decision_ns           4.03       3.87       3.46       4.28
comparator_tau_ns                0.429      0.473      0.384      0.413
noise_ota1_thermal_v2            2.37e-11   2.72e-11   1.95e-11   2.09e-11
noise_ota1_flicker_v2            1.42e-11   2.00e-11   1.21e-11   1.04e-11
ktc_v2 (ota1_noise)              3.24e-11   3.86e-11   2.73e-11   2.73e-11
ota1_settle_ns                   217        275        183        172
bench time (s, one core)         129        130        121        177
===============================  =========  =========  =========  =========

These runs were made about ten at a time on the 8-core machine, so the bench
times are longer than on a quieter one. The peak of the sweep lies at -1.5
to -3 dBFS. The -6 dBFS spectra of the worst seed at typ and at slow, the
corner with the lowest SNDR, are in doc/model_spectrum.png, and the sweeps
of the four corners are in doc/model_sndr_amplitude.png, drawn by
python/jacmod/spectrum.py (the command of ``make model-spectrum`` and
``make model-sndr-amplitude``) from the runs above.

.. image:: model_spectrum.png

.. image:: model_sndr_amplitude.png

Agreement with the transistors at typ: the modulator and
modulator_negative benches count 160 (0.625) and 64 (0.250) ones in
decisions 15 to 270, and the model gives 160 and 64 in the same decisions,
a difference of 0.000 at both inputs against the 0.015 asked (figures of
the whole-circuit runs under Whole circuit). No parameter was added for the
agreement.

The older measurement took one 2^16-clock record with seed 1, counted the
bins from 39 Hz and filled the DC lobe and the tone lobe with the mean noise
per bin. On the same circuit and parameters it read 0.8 dB high at typ and
1.0 dB high at slow against the count above, not the 0.3 dB once estimated,
because the filled bins left out part of the flicker and seed 1 was a
favourable draw (design review, G6).

Planted fault
~~~~~~~~~~~~~

tests/faults/ota1_load_area.patch draws the ota1 load strips (MBP, M3A,
M3B, M4A, M4B) at a tenth of their width and length, a hundredth of their
area at the same W/L, in both the schematic and layout/ota1.tcl, so the
extracted ota1 carries the slip. The model bench then gives 75.6, 73.9, 76.5
and 77.2 dB of SNDR at typ, slow, slow_cold and fast, against 85.3 dB at
slow without it, so the sndr row fails (``signoff run`` of
signoff/jacmod.toml with ``--only faults``). In an earlier run on the
schematic ota1, before the cell was drawn, ota1's flicker rose from
2.0e-11 to 1.05e-9 V2 at slow and the gain fell from 68.3 to 64.2 dB.

Not done
~~~~~~~~

The model has no OTA2 or comparator noise, no settling error in P1 (the
load of Cs2 on the first integrator), no charge injection and no clock
jitter. The densities compare with the transistors at typ only, as the rows
ask.

Whole circuit
-------------

jacmod_core joins the phase generator, the bias, both integrators, the
comparator (reset by P1B) and decision_logic, and adds estimated routing on
the long nets between blocks. HOLD and UNIT are core inputs, held low by the
benches until the test-mode controller drives them.

The whole-circuit benches (modulator, modulator_negative, startup, and the
integration runs overload and references) drive the core pins as the chip is
driven (benches/pins.spice and benches/sources.spice):

.. list-table:: pin drive of the whole-circuit benches
   :header-rows: 1

   * - Pin
     - Drive
   * - VDDA, VSSA
     - source through 1 ohm
   * - VREFP, VREFN, VCM
     - 0.85, 0.35 and 0.6 V through 100 ohm, 10 pF at the pin
   * - IBIAS
     - 5 uA from a source with 10 Mohm and 2 pF
   * - VINP, VINN
     - 0.6 V +/- vin_diff/2 through 1 kohm a side
   * - CLK
     - repeating PWL period through 50 ohm, 1 ns edges, first rising edge at 100 ns
   * - DOUT
     - 1 pF
   * - HOLD, UNIT
     - low through 50 ohm

The modulator benches start the summing nodes at VCMI and the outputs at VCM
(.ic), count 256 clocks after 16 clocks of settling, and leave the ones count
to python/jacmod/bitstream.py, which samples DOUT at every rising CLK edge
(half a period away from its change on the falling edge) and refuses a level
near mid-rail. The startup bench ramps VDDA from 0 V in 10 us with the clock
running and the input at zero, so the summing nodes must find VCMI through
the top-plate gates alone. It averages the output common mode over the last
clock and the VDDA power over the last 16 of its 40 clocks.

First integrator settling
~~~~~~~~~~~~~~~~~~~~~~~~~

The settling bench (benches/settling.sp) holds everything after the first
integrator in place: the second integrator, the extracted comparator on its
outputs and decision_logic, so the first integrator sees its real DAC drive
and the second its real load. The input sits at -FS, so with BIT at 0 every
P2 feeds -FS back and the first integrator holds still at zero. The second
integrator then climbs by 0.25 V a clock, so it starts from -0.7 V
differential and is still near -0.2 V at the decision of clock 2. The input
moves to +FS during P2 of clock 1, and clock 2 carries the full-scale step of
0.5 V differential at the first integrator's output. The figure is the time
from P2 rising to the last entry into 0.1 % of the final value, 5 ns before
P2 falls.

The bench prints nothing unless BIT is 0 at the P2 of clock 2 and the step is
0.5 V within 0.1 V, so a wrong DAC level cannot pass as a fast settling. BIT
starts at 0 (.ic), because an operating point can leave the decision logic's
latch half-way and feed a half DAC level in the first P2. Two clocks before
the step are enough, so the transient is 6.1 us long.

What stops the runs
~~~~~~~~~~~~~~~~~~~

PSP reaches ngspice through OSDI and has no voltage limiting, so at a
switching step one Newton iterate can run away on a logic node with little
capacitance (-5 to -9 V, then 1e9 V, then NaN). For OSDI devices ngspice 45
retries the failed step from that iterate, so the NaN is never cleared and
every smaller step fails too, and no option makes a lasting difference.
What decides a run is whether one time step swallows a whole switching
event. Three things together complete every whole-circuit run at the locked
corners:

- The clock is one PWL period repeated with r=0, whose period boundary lies
  in the quiet low phase (benches/sources.spice). A PULSE clock, or a PWL
  period that starts on an edge, loses the end-of-rise breakpoint on some
  edges, and the first step after the edge then takes in the 1 ns rise and
  all of the logic switching at once.
- Every internal node of phase_gen and decision_logic carries an estimated
  wire load of 2 fF, and BIT 3 fF, which a drawn cell would give them anyway.
- The tight options trtol=1 and reltol=1e-4, with method=gear in startup and
  settling. The two modulator benches run loose segments and fall back to
  the tight set only where a segment stops (Segmented transient).

They have not been enough for startup at the crossing ss_cold_high (ss,
1.32 V, -20 C) with both drawn blocks extracted, which stopped during the
supply ramp (Crossings).

.. list-table:: whole-circuit benches, comparator and ota1 extracted, other cells schematic
   :header-rows: 1

   * - Bench
     - typ
     - slow
     - slow_cold
     - fast
   * - modulator (ones in 256 clocks)
     - 160 (0.625)
     - 161 (0.629)
     - 160 (0.625)
     - 160 (0.625)
   * - modulator_negative
     - 64 (0.250)
     -
     -
     -
   * - startup: common-mode error, power
     - 14.1 mV, 133.3 uW
     - 2.5 mV, 119.1 uW
     - 6.6 mV, 114.0 uW
     - 28.0 mV, 148.5 uW
   * - settling
     -
     - 297 ns
     - 319 ns
     -

These are from ``signoff sim`` of signoff/jacmod.toml, one bench and corner
a run (``-j 1``), all of them side by side on the 8-core machine with about
ten runs at a time. settling runs at slow and slow_cold, the corners of its
row, with a static error of -0.22 % and -0.05 % against the ideal step and
an injection step of 7.0 mV and 9.5 mV on the summing nodes. The ideal
count at +0.25 FS is 158 to 161 and at -0.5 FS 63 to 66. The common-mode
error of startup follows ota1's static output common mode (out_cm_v of
ota1_loop, -26 mV at fast), which the CMFB leaves where MC's gate voltage
differs from the diode voltage VBN. It is largest at fast, where 1.32 V
leaves the outputs the most headroom, and 6.6 mV or less at the slow
corners, where the -6 dBFS swing leaves the least.

Simulation cost
~~~~~~~~~~~~~~~

The budget is 4.4 s a clock on one ngspice thread (20 minutes for 272
clocks). With both drawn blocks extracted, the segments at every corner, run
with about nine other simulations side by side on the 8-core machine
(``signoff sim``, ``-j 1``), gave:

====================  =====  =======  ==========  ======================
Bench, corner         Ones   Seconds  s a clock   Segments, tight reruns
====================  =====  =======  ==========  ======================
modulator, typ        160    2665     9.8         10, 1
modulator, slow       161    2583     9.5         8, 0
modulator, slow_cold  160    2838     10.4        12, 2
modulator, fast       160    2753     10.1        8, 0
modulator_negative    64     2644     9.7         8, 0
====================  =====  =======  ==========  ======================

The seconds are the wall time of each run, 43 to 47 minutes. The machine
was loaded, and the runs took about twice what a quieter machine gives. In
the same set of runs startup took 916 to 954 s a corner and selftest 2978 s.
Loose segments stopped once at typ and twice at slow_cold, and the tight
reruns of two clocks completed them.

Earlier runs of the same benches on the schematic ota1 took 1517 to 1853 s
(5.6 to 6.8 s a clock) with the previous comparator layout beside about
eight other simulations, and 1135 to 1627 s (4.2 to 6.0 s a clock) with the
redrawn comparator, two runs at a time. The second-cut ota1 gave 3.7 to
4.1 s a clock with the machine less busy, and no loose segment stopped. A
continuous tight run of the second cut gave the same counts as its
segments, and the bit sequence at typ matched for the first 78 clocks.

In CI with the second-cut ota1 (``.ci/run`` on a clean clone, whole
``signoff run`` on 8 cores) the modulator took 1117 to 1216 s over the
corners and modulator_negative 1091 s. The selftest bench took 2372 s with
the tight options (7.4 s a clock), and startup 357 to 395 s. Summed over
every bench, corner, mismatch sample and fault rerun the run took 10318 s
(172 minutes), and the whole CI run ended after about 52 minutes, set by
the selftest bench.

Three attempts to cut the cost inside one continuous deck were recorded
before the segments, all on copies of the tree:

- reltol=3e-4 with trtol=1 kept: the modulator took 1447 s at typ (5.3 s a
  clock, 160 ones), about 25 % faster, and counted 159 at slow and 160 at
  slow_cold, but stopped with "timestep too small" at fast in clock 262 of
  272, and startup stopped at slow_cold during the supply ramp.
- A larger step limit (tmax of 100 ns or 500 ns in place of the 20 ns that
  the print step sets), on a 24-clock cut of the modulator at typ with the
  first-cut OTAs: 7 % fewer time points and the same run time, because the
  time goes into the steps around the clock edges.
- abstol=1e-10 and vntol=1e-5 on top of the tight set, on the same cut:
  about 3 % faster, too little to change the decks.

Segmented transient
~~~~~~~~~~~~~~~~~~~

The two modulator benches run their 272 clocks in segments of 34
clocks (python/jacmod/segmented.py, a command bench). A segment is a
plain ngspice run of the bench's circuit (benches/modulator.sp or
modulator_negative.sp) with trtol=1 alone,
which runs about twice as fast as the tight set. Every segment ends
100 ns before a rising clock edge, 870 ns into P2, where the integrators
have settled and nothing switches, and the repeating PWL clock needs no
shift because the segment is a whole number of clocks. The next segment
starts with ``.ic`` on every circuit node at that point (about 200 nodes,
floating plates and internal nets of every cell included), and its operating
point holds them there, so the charge on every capacitor carries over. Only
the internal nodes of the compact models (names with ``#``) are left to the
operating point. The bench's own ``.ic`` lines set the first segment.
``.option interp`` keeps 100 points a clock, and each segment runs half a
step (about 10 ns) past its last boundary, because stopped exactly on it
ngspice's interp sometimes leaves out the last grid point (an 80-clock
segment wrote 8000 rows and counted 79 clocks). The restart values are
written with 12 significant digits, and a test fails if a value loses more
than 1e-10 of itself.

Where a loose segment stops, the record is cut at the last clock boundary it
reached, and the next two clocks are run again from there with the tight
set (trtol=1, reltol=1e-4), after which loose segments go on. A stop with
the tight set fails the bench. The unit tests run an RC decay with a
floating node through two and four segments against its exact answer and
against one whole run, and walk the rerun order with a runner that stops
where told. One more test stops every ngspice run 2.5 us after its start (a
source takes the square root of a negative number) and checks that the
segments stop at their last boundary, that the tight reruns go on from
there, and that the decay still ends at its exact value. A stop could not
be forced on the modulator itself: with reltol=1e-3 alone and with itl4=1 in
place of trtol=1, 40 clocks at typ ran through without one (20 ones in 32
counted clocks, 2 s a clock for reltol=1e-3).

Guards against a short run
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every whole-circuit bench checks the end time of its transient before it
measures anything, and exits 1 without a figure when the run stopped early
(the segmented runner for the two modulator benches, which also fails when
a tight rerun stops, and startup and selftest themselves). settling fails
when the P2 edges of the clock that it measures are missing. Without it, a
startup run that stopped between clock 24 and clock 39 would print 0 mV of
common-mode error. A copy of startup whose transient ends at
60 us stopped with "startup: the transient stopped early" and exit code 1
at typ, and signoff reported both startup rows as not measured.

The startup and settling benches use method=gear on top of the tight
options, because with the trapezoidal method a startup run stopped on a
clock edge during the ramp (design failures, Whole circuit).

Integration runs
~~~~~~~~~~~~~~~~

Three runs give the figures of the datasheet's Integration section. They are
design runs outside sign-off, each started by a make target, and their
results are recorded in the datasheet with the run that made them. They were
last run with the schematic ota1 and the previous comparator layout, and
have not been rerun with both drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench and corner
     - What it gives
   * - ``make power-hot``
     - startup of signoff/jacmod.toml at fast with temp=85 (ff, 1.32 V, 85 C)
     - analog power at the hottest fast case, which no locked corner covers
   * - ``make overload``
     - overload of integration/integration.toml at slow_cold
     - clocks to recover from an overload
   * - ``make references``
     - references of integration/integration.toml at typ, slow and fast
     - current and charge that each reference, VCM and the input deliver

The overload bench (benches/overload.sp) is the modulator's circuit with
the input at 1.0 FS (0.5 V differential). python/jacmod/overload.py runs it
in segments of 32 clocks like the modulator, 64 clocks at 1.0 FS and then
128 clocks at +0.25 FS. It writes a copy of the deck with the new vin_diff
into the run folder and carries every node voltage over, so the input
changes at the segment boundary at clock 64, in the quiet end of P2, and the
first sample at the new level is taken in the P1 of clock 64.
python/jacmod/recovery.py then samples DOUT at every rising CLK edge and
finds the first clock after the step from which every window of 16 clocks
holds 10 +/- 1 ones (0.625 +/- 0.0625). recovery_clocks counts from clock 64,
so it includes the loop's own delay of one to two clocks. The ideal loop
gives 9 to 11 ones in every 16-clock window at +0.25 FS, so the tolerance
passes a settled loop, and a stream that settles only in its last 32 clocks
gives no figure. At slow_cold the run took 684 s on one thread (3.6 s a
clock) with one tight rerun, and gave 61 ones at 1.0 FS, recovery_clocks 0
and a density of 0.633 after the step. The window is coarse for so fast a
recovery: the stream holds eight ones in a row after the step before it
alternates, and the first window still holds 11 ones.

The references bench (benches/references.sp) runs the whole circuit for 24
clocks at +0.25 FS with the modulator's pin drive and averages, over the last
16 clocks, the current that each source delivers. It also prints the largest
current through each reference's 100 ohm, how far each pin moves from its
source level, and the delay from CLK falling at the pin to DOUT crossing
VDDA/2 over every change of DOUT in those clocks. It fails without a figure
when the transient stops early, when a falling CLK edge is missing or when
DOUT changes in fewer than 4 of the 16 clocks. A run takes about 3 minutes
a corner.

Flow
----

jacmod_test goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 ($FLOW_HOME, make finish, then make drc), configured in flow/config.mk. flow/run.sh runs it in $SIGNOFF_DIR (build/flow without signoff), then times the routed design once at each corner in its own OpenROAD session (flow/timing.tcl), and python/jacmod/flow_report.py reads the figures from the reports.

.. list-table:: flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog source
   * - DIE_AREA, CORE_AREA
     - 120 x 120 um, core 20 to 100 um
     - room for the stock power ring, about 66 % of the core for 4000 um2 of cells
   * - PLACE_DENSITY
     - 0.45
     - fixed, for a quick placement
   * - CORNERS
     - slow fast
     - repair at both corners, not only the typical one
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold margin left by the repair
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - the SDC is read again with the tree built, then the timing repair runs
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - 0.48 um across, 0.42 um up, Metal1 to Metal5
     - the stock tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - routing on the cells' grid with less detour
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells in the fill

The constraints (flow/jacmod_test.sdc) give a 1953.125 ns clock on CLK with 0.2 ns of setup and 0.05 ns of hold uncertainty, 5 % derates early and late, a sg13g2_buf_4 driving every input and 20 fF on every output.

.. list-table:: port constraints
   :header-rows: 1

   * - Port
     - Delay (ns)
     - Reason
   * - DOUT
     - input, 0 to 20 after the falling edge
     - the decision logic's latch drives it as CLK falls
   * - HOLD, UNIT
     - output, 0 to 20 before the rising edge
     - the decision logic's latches close as CLK rises
   * - SO
     - output, 0 to 100 before the rising edge
     - launched on the falling edge, read by the tester on the rising one
   * - TEST
     - at most 20 to the synchronizer, no hold or removal check
     - asynchronous, and the synchronizer's first stage may go metastable by design

The timing run loads one corner at a time (sg13g2_stdcell_slow_1p08V_125C, then sg13g2_stdcell_fast_1p32V_m40C), the routed database, the same SDC with a propagated clock, 5 % derates and the flow's own extraction of the routed design (6_final.spef, from the platform's single OpenRCX rules file, so the RC is nominal at both corners). Recovery and removal checks are on, because TEST and the synchronizer's output reach the reset pins. The slack of a corner is the worse of setup (with recovery and the TEST bound) and hold (with removal). check_setup must report nothing, and every driver must be annotated except the dummy loads that CTS leaves. violations adds the detailed router's DRC count, the antenna violations, the slew, capacitance and fanout violations at both corners and in the flow's final report, the flow's own setup and hold violation counts, and every item of the KLayout DRC (sg13g2_minimal) except the density and fill rules.

The density and fill rules (AFil, GFil, M1Fil to M5Fil, M1.j/k to M5.j/k, TM1.c/d, TM2.c/d, 15 items) are printed apart as density_rules_open. They apply to the assembled chip with its fill and cannot be met by a 120 um block alone. A trial with the flow's metal fill (USE_FILL) still left 13 of them. They are not counted in violations and must be checked on the chip.

.. list-table:: flow results (bench flow, run once, netlist: routed layout with extracted RC)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack (ns)
     - 19.81
     - 19.81
   * - worst hold slack (ns)
     - 0.346
     - 0.115
   * - slack (ns)
     - 0.346
     - 0.115

The setup figure is the 20 ns bound on TEST, because every clocked path has hundreds of ns of slack at 512 kHz. The worst hold path at fast is a register-to-register path of the state machine (state[0] to state[4]). The run gave violations = 0 (route_drc 0, antenna 0, limits 0, layout DRC 0) and 3971.7 um2 of standard cells (area_um2, of which 36 flip-flops take 1764 um2 and 18 hold buffers 140 um2). The whole bench, flow, DRC and both timing runs, took 1 min 32 s of wall time on two cores.

The flow's make lvs fails as installed on this platform, so it is left out. The layout is not compared with the netlist here. The density and fill items, the nominal RC at both corners and the missing LVS stand in signoff/pending as flow_density_rules, flow_nominal_rc and flow_no_lvs.

Not run yet: signoff's own timing and layout checks of jacmod_test (the logic is judged by these command benches only), RC corners in the timing run, and any run of the controller on transistors other than the self-test bench in d_cosim.

Top netlists
------------

Two tops are in use. Every whole-circuit run (modulator, modulator_negative,
startup, selftest and the integration runs) instantiates jacmod_core, where
HOLD and UNIT are plain inputs. The modulator, startup and integration
benches hold them low through 50 ohm. The selftest bench drives them from
the RTL of jacmod_test, compiled by Verilator and run in d_cosim beside the
core (Self-test bench). The logic therefore never runs as gates in a long
transistor run.

What we deliver is jacmod in spice/jacmod.spice. Its ports are the pins of
the datasheet's pin table in the table's order, and it holds jacmod_core and
jacmod_test as the gate netlist that the flow wrote. HOLD and UNIT are
internal nets between the two, with 20 fF of estimated wiring each. The
logic's cells sit on VDDD and VSSD and drive the core's decision logic,
which is on VDDA, with no level shifter. This is the same connection that
the selftest bench makes through its bridges, and it holds because VDDD
equals VDDA (datasheet, Operating conditions).

Gate netlist
~~~~~~~~~~~~

spice/jacmod_test.spice is generated by python/jacmod/gate_spice.py from the
flow's final Verilog netlist (results/ihp-sg13g2/jacmod_test/base/6_final.v
under the flow's work folder) and committed with its generator. ``make
gate-netlist`` regenerates it, running flow/run.sh first when the flow's
netlist is missing or older than the RTL or the flow's files. The
converter reads the structural Verilog (scalar ports and wires, escaped
names, one cell instance a statement with named pins) and writes one
subcircuit instance a cell. Pins are placed by name in the order of the
kit's standard-cell SPICE, VDD and VSS go to VDDD and VSSD, and names are
made SPICE-safe (``\count_a[0]`` becomes ``count_a_0_``). It stops on
anything it does not expect: a cell or a pin that the kit's SPICE lacks, an
assign, a vector, a bit select, two names that become one, or a pin left
open that the kit's LEF does not list as an output. The flow leaves the
outputs of its five clock-tree dummy loads (clkload0 to clkload4) out, and
each of them gets a net of its own.

The flow writes its final Verilog without physical-only cells. The routed
block holds 611 fill cells (sg13g2_fill_1 and sg13g2_fill_2, 2,052 um2),
which are empty subcircuits in the kit's SPICE, and no tap or decap cells
(flow/config.mk leaves decaps out of the fill), so nothing with a device is
missing from the gate netlist.

.. list-table:: gate netlist of jacmod_test (flow bench, run once)
   :header-rows: 1

   * - Cells
     - Count
     - Area (um2)
   * - flip-flops (sg13g2_dfrbpq_1)
     - 36
     - 1,764
   * - combinational cells with several inputs
     - 171
     - 1,794
   * - inverters
     - 20
     - 109
   * - clock buffers and clock inverters
     - 15
     - 165
   * - hold buffers from the timing repair
     - 18
     - 140
   * - all cells
     - 260
     - 3,972

The counts and areas are the flow's own (6_report), and the 260 cells hold
2,480 PSP devices, seven times the 355 of jacmod_core.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - What it shows
   * - tests/test_top.py
     - the ports of jacmod are the datasheet's pins in order (read from the
       pin table, which must be whole), every gate names a kit cell with as
       many nets as the cell has pins and VDDD and VSSD on its supplies, and
       the two instances of jacmod match their subcircuits
   * - tests/test_netlists.py
     - port order of xcore and xtest, as for every other level
   * - python/jacmod/test_gate_spice.py
     - the converter on a small netlist in tests/cases (pins swapped by name,
       an open output, escaped names) and a garbled copy of it, which fails
       with its line; every refusal listed above
   * - top bench (benches/top.sp, signoff/jacmod.toml)
     - ngspice reads jacmod with the kit models, finds the operating point
       and takes the first rising CLK edge with TEST low

Sign-off runs the top bench at typ for its own row top_selects_idle
(HOLD and UNIT at most 100 mV with TEST low), and ``make top-check`` runs it
at every corner. The top bench drives every pin as the other whole-circuit benches do, with
VDDD through 1 ohm and TEST held low, so the logic is cleared. It runs
150 ns and fails when the transient stops early or the clock edge does not
reach the root of the logic's clock tree. It prints the delay from the CLK
pin to that root, the highest level that HOLD, UNIT and SO reach, and the
VDDD current before the edge.

.. list-table:: top bench (signoff sim), netlist: jacmod with the logic as gates
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - clock_root_ns, CLK pin to the clock-tree root
     - 0.261
     - 0.361
     - 0.397
     - 0.196
   * - selects_max_mv, highest of HOLD and UNIT
     - 4.5
     - 3.4
     - 3.5
     - 6.9
   * - so_max_mv
     - 0.50
     - 0.30
     - 0.35
     - 0.72
   * - vddd_static_ua, average from 20 to 95 ns
     - 0.038
     - 0.029
     - 0.002
     - 0.100
   * - seconds on one thread
     - 148
     - 95
     - 140
     - 81

The typ column is from a run with the comparator and ota1 extracted and the
other analog cells schematic, made beside about ten other simulations. The
other corners come from an earlier ``make top-check`` with the schematic
ota1 and the previous comparator layout, and were not rerun. At typ the
earlier run gave the same figures in 100 s.

One integration run, outside sign-off, takes the logic through the start
of a test (top_start in integration/integration.toml, ``make top-start``).
It is the same deck with TEST rising in the low phase after the first clock
edge, and it runs 8.4 us. It fails when the transient stops early or when
HOLD or SCM never rises, and it prints the rising edge, counted from the
first one after TEST rises, after which HOLD rises and the one whose P1
first connects the input units to VCM (SCM), the highest level of SIN from
that edge on, and the highest levels of UNIT and SO.

.. list-table:: top_start (signoff sim at typ), netlist: jacmod with the schematic ota1, the previous comparator layout and the logic as gates, not rerun
   :header-rows: 1

   * - Figure
     - typ
     - Expected
   * - hold_edge
     - 3
     - 3 (Sequence and frame)
   * - hold_delay_ns, rising CLK edge at the pin to HOLD
     - 1.16
     -
   * - scm_edge
     - 4
     - 4, the P1 after the P2 in which the select latch takes HOLD
   * - sin_after_mv, SIN from edge 4 on
     - 2.0
     - low, the input switches stay open
   * - unit_max_mv, so_max_mv
     - 4.5, 0.51
     - low
   * - seconds on one thread
     - 525
     -

So the gate netlist leaves reset, counts its clocks and drives the core's
select latch exactly as the RTL does in the selftest bench. The run costs
about 2 minutes a clock, against 4 to 7 s for jacmod_core alone, because
the 260 cells hold 2,480 PSP devices. Of a probe through 0.6 us, 62 s went
to the transient (523 time points, about 25 ms a Newton iteration, three
quarters of it in loading the devices). At that rate the 310 clocks of a
whole self-test on gates would take about 10 hours, which is why the
selftest bench keeps the RTL in d_cosim.

Not checked: the gate netlist against the routed layout (the flow's make
lvs fails as installed, flow_no_lvs in signoff/pending), the logic's wiring
parasitics, which the gate netlist does not carry, the gate netlist
through a whole self-test on transistors, and top_start at any corner but
typ. The committed gate netlist is
compared with a fresh flow run only when ``make gate-netlist`` is run. Two
runs of the flow, one through signoff's flow bench and one through ``make
gate-netlist``, gave the same gate netlist.

Self-test bench
---------------

The selftest bench (benches/selftest.sp) runs the whole self-test as the chip
would: jacmod_core on transistors, with HOLD and UNIT driven by the RTL of
jacmod_test, and the result read back from SO. The controller runs inside
ngspice through the d_cosim code model, compiled by Verilator, so the bench
checks the RTL and the analog core together, down to the frame on the pin.

Controller in d_cosim
~~~~~~~~~~~~~~~~~~~~~

ngspice's vlnggen script orders the ports of the top module by itself, so
Verilator compiles a small wrapper (benches/selftest/jacmod_test_cosim.sv)
that instantiates jacmod_test unchanged and gathers its ports into one input
and one output vector. d_cosim maps the first node of each of its port lists
to the most significant bit of the vector:

=======  ==========  ===========
Bit      inputs      outputs
=======  ==========  ===========
2        CLK         HOLD
1        TEST        UNIT
0        DOUT        SO
=======  ==========  ===========

``make cosim`` builds build/cosim/jacmod_test.so from the wrapper and
rtl/jacmod_test.sv. It takes the steps of vlnggen: Verilator writes the model,
its port declarations become the inputs.h and outputs.h tables of ngspice's
own shim (verilator_shim.cpp, installed with ngspice under
share/ngspice/scripts/src), and Verilator then compiles the model with the
shim, which g++ links into a shared library. vlnggen itself could not be used
as it stands, because it names its output after a ``.v`` source and our
sources are ``.sv`` (it wrote a file called ``.so``). The build uses
Verilator's default optimization (-Os) and -fpic, with no -march option, and
stops if the two vectors are missing from the port tables. The deck reaches
the library as ``$ROOT/build/cosim/jacmod_test.so``, which signoff resolves to
the project root.

Verilator simulates two states and starts every register at 0, so the
controller is idle at time 0 with SO low, as after a TEST low. No event is
needed to define it.

Bridges
~~~~~~~

==========================  ===============================================
Signal                      Bridge
==========================  ===============================================
CLK, TEST, DOUT             adc_bridge, threshold VDDD/2, 0.1 ns delay
controller outputs          d_cosim delay of 0.3 ns
HOLD, UNIT                  dac_bridge 0 to VDDD, 1 ns edges, 50 ohm
SO                          dac_bridge 0 to VDDD, 1 ns edges, 50 ohm, 1 pF
==========================  ===============================================

The XSPICE default of 1 ns is set explicitly for every delay. None of them
decides a result: the controller samples DOUT at the rising edge, half a
clock after DOUT changes, and HOLD and UNIT change just after a rising edge,
while the P2-transparent latch in decision_logic is closed. The input delay
and the d_cosim delay stand for an input buffer and a flip-flop at VDDD. HOLD
and UNIT get the 1 ns edges and 50 ohm of a bench pin rather than the faster
edges of a standard cell, because the latch hides the edge anyway and every
extra fast edge near a clock edge is one more chance for the timestep stop
described under Whole circuit. The dac_bridge's undefined level is set to 0 V
so that no select can start at mid-rail.

Bench
~~~~~

benches/selftest.sp holds the circuit, and the command bench ``selftest``
(python/jacmod/selftest.py) adds the corner, the cells, the options and the
transient. It runs the whole 319.5 clocks with the segments' loose options
(trtol=1) first. Only when that run stops, or its table does not reach the
last point of the 20 ns grid, does it run again with the tight options
(trtol=1, reltol=1e-4). The frame is decoded from whichever run finished, and
the bench also prints tight_options_needed (0 or 1), loose_seconds and, when
the tight run was needed, tight_seconds. It exits 1 when both runs stop or
the frame does not decode.

The deck includes benches/sources.spice for the pin drive of the other whole-
circuit benches (with the repeating PWL clock) and drives the inputs through 1 kohm a side at zero differential,
since the held units do not see them. sources.spice also ties its own HOLD and
UNIT nets low; they stay unconnected here, and the core's selects are the nets
SEL_HOLD and SEL_UNIT from the controller. TEST is driven through 50 ohm with
1 ns edges and rises at 3.75 clocks, in the low phase. A source VDDD at {vddd}
gives the logic level to the bridges' models and to the frame decoder. The
summing nodes and integrator outputs start as in the modulator bench (.ic).

With the counts of the RTL (16 settling and 128 counted clocks) the sequence
lies on these rising CLK edges, numbered from the first edge at 100 ns:

==========================  ==================
Event                       Rising edge
==========================  ==================
TEST synchronized (run)     5
HOLD high                   6
count A                     23 to 150
UNIT high                   150
count B                     167 to 294
HOLD and UNIT low           294
frame on SO                 295 to 312
PASS held                   313 to 319
==========================  ==================

The transient runs 319.5 clocks (624.12 us), and the deck exits 1 if it ends
early. CLK, SO, VDDA and VDDD are written to so.txt, and CLK, DOUT and the two
selects to selects.txt for inspection.

Frame decoder
~~~~~~~~~~~~~

python/jacmod/frame.py is the bench's post script. It finds the rising CLK
edges at VDDA/2, samples SO there at VDDD/2 (half a clock after SO changes on
the falling edge), and refuses a level within 20 % of VDDD of mid-rail. It
then needs SO low at the first edge, a start bit, the whole 18-bit frame, a
PASS bit that agrees with B - A and the window of 12 to 20, and PASS held for
at least four more clocks. It prints

====================  ====================================
Figure                Meaning
====================  ====================================
count_a               ones over 128 clocks, units held
count_b               ones with unit 0 on the references
count_difference      count_b - count_a
pass                  the PASS bit of the frame
====================  ====================================

Any other case (no start bit, a record that ends inside the frame or before
the hold, a wrong PASS bit, SO leaving PASS, a missing column, an unparsed
line) exits 1. A frame whose PASS is 0 but consistent is a valid frame, and
the row on count_difference judges it. The tests (python/jacmod/test_frame.py)
decode a known frame with SO ramps centred on the falling edges, so sampling
on the wrong edge would be undecided, and catch a reversed bit order, swapped
counts, each limit of the window, the threshold against VDDD and the short
and garbled tables in tests/cases.

Runs
~~~~

The bench ran at typ with ``signoff sim`` of signoff/jacmod.toml (comparator
and ota1 extracted, other cells schematic, the committed RTL). It was not run
at slow, slow_cold or fast, and the locked row asks for typ alone.

=========================  ======
Figure (selftest, typ)     Value
=========================  ======
count_a                    64
count_b                    80
count_difference           16
pass                       1
tight_options_needed       0
loose_seconds              2978
=========================  ======

The loose run reached the end in 2978 s (9.3 s a clock, beside about nine
other simulations), so no tight run was needed or timed. With the schematic
ota1 the bench gave the same counts in 1446 s, and with the ota1 before that
63, 80 and 17 in 1735 s, both with the loose options alone. A tight run of
the same deck took 2254 s (7.1 s a clock) alone on the machine before the
bench tried the loose options first. A run that falls back costs the loose
time up to its stop plus about 38 minutes, and the bench sets
``minutes = 90``. The frame sits on rising edges 295 to 312 as planned. The
count of 64 in hold is the ideal 0.5 density, and 80 the ideal 0.625 of
+0.25 FS.

Before a long run can start, the bench checks that the library is
readable and exits 1 if not, because ngspice otherwise runs the whole
transient with the controller's outputs at their undefined level.

Crossings
---------

The locked corners pair slow transistors with low supply and slow passives,
and fast transistors with high supply, cold and fast passives. Before the
corners count as closed, each block's shortest bench was run once at the
crossings that the specification's ranges also allow: fast transistors hot at
low supply, slow transistors cold at high supply, and the passives at the end
opposite to the transistors. Slow and cold is the slow_cold corner already.
The crossings are in crossings/crossings.toml, which only ``make crossings``
runs (outside CI), with the same cells, the extracted comparator and ota1 and
the same benches as signoff/jacmod.toml.

.. list-table:: crossing corners
   :header-rows: 1

   * - Name
     - Process
     - VDDA
     - Temperature
     - res, cap
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - -20 C
     - wcs

.. list-table:: crossings, comparator and ota1 extracted, every other cell schematic
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_low
     - ss_cold_high
     - ss_fast_passives
     - ff_slow_passives
   * - phases, non-overlap (at least 2 ns)
     - 3.75 ns
     - 3.05 ns
     - 5.26 ns
     - 2.41 ns
   * - phases, P1D and P2D lag (2 to 5 ns)
     - 3.43 ns
     - 2.75 ns
     - 4.77 ns
     - 2.20 ns
   * - switch_ron, weakest charge-path gate (at least 30 uA)
     - 77.5 uA
     - 34.1 uA
     - 42.8 uA
     - 73.7 uA
   * - decision_logic, select_errors (0)
     - 0
     - 0
     - 0
     - 0
   * - comparator_delay, decision_ns (at most 20 ns), DOUT glitches
     - 5.29 ns, 0
     - 5.58 ns, 0
     - 5.42 ns, 0
     - 5.56 ns, 0
   * - ota1_loop, gain (60 dB), phase margin (60 deg), common-mode (45 deg)
     - 66.0 dB, 69.2, 63.8
     - 76.2 dB, 74.1, 61.4
     - 68.1 dB, 71.1, 63.1
     - 77.8 dB, 72.0, 62.3
   * - ota1_loop, unity gain
     - 3.28 MHz
     - 3.82 MHz
     - 3.13 MHz
     - 4.05 MHz
   * - ota2_loop, phase margin (45 deg), common-mode (45 deg)
     - 78.5, 57.6
     - 80.2, 64.2
     - 87.1, 59.9
     - 76.1, 63.9
   * - settling (at most 400 ns)
     - 242 ns
     - 303 ns
     - 258 ns
     - 261 ns
   * - startup, common-mode error (at most 50 mV)
     - 1.9 mV
     - stopped
     - 2.3 mV
     - 27.4 mV
   * - startup, analog power
     - 126.6 uW
     - stopped
     - 119.0 uW
     - 148.6 uW

Every block bench works at every crossing, and every figure meets the limit
of its row, so no crossing needed a row of its own. The tightest cases are
the branch2 top-plate gate at ss_cold_high (34.1 uA, because the PMOS half at
0.85 V loses overdrive when cold and the NMOS half sits near cut-off), the
ota1 gain at ff_hot_low (66.0 dB with the summing nodes at 0.85 V, where the
output devices' low Vsg puts FP closest to the supply and so squeezes the
loads) and the non-overlap with slow passives at ff (2.41 ns, the same as at
the fast corner, because the delays are MOS gate capacitors). The ota1 gain
at ff_hot_low with the summing nodes at 0.87 V has not been run on the
extracted cell.

startup is the one whole-circuit bench at the crossings. It completed at
three of them within the 50 mV of its row. At ss_cold_high it stopped 3.2 us
into the 10 us supply ramp with "timestep too small" on VDDA, and the bench
refused a figure ("startup: the transient stopped early"). The same bench on
the schematic of every cell (``signoff sim`` with ``--schematic``, so ota1
without wire loads and the comparator's drawn schematic) completed there
with 29.4 mV of common-mode error and 138.5 uW. The crossing therefore has no
start-up figure on the netlists of the configuration yet.

The ota1_loop, settling and startup rows come from ``signoff sim`` of
crossings/crossings.toml with both drawn blocks extracted, run beside other
simulations on the 8-core machine. The comparator_delay row comes from a run
of the redrawn comparator, whose bench holds neither OTA. The other rows are
from earlier runs of cells that have not changed since.

Schematic sources
-----------------

Every leaf cell's .sch is the one source of its netlist, edited in xschem and
netlisted by ``make netlists``. ota1, ota2, the comparator, input_unit,
branch2 and bias are drawn with signal flowing left to right, supplies at the
top and bottom, matched pairs side by side, wires within a stage and labels
between stages, and the reason for each size beside the device. Each
input_unit and branch2 side has its capacitor in the middle, the top-plate
gates above it on one node and the bottom-plate gates below it on the other,
every gate drawn as its NMOS and PMOS side by side with the phase on the
gates. bias runs from IBIAS on the left through the cascoded diode to the
PMOS bank at the top. phase_gen and decision_logic are regular gate netlists
of single devices and are drawn as a label grid.

Layout rule script
------------------

The specification asks us to measure two of the kit's rules with a script of
our own, next to the kit's DRC. ``python/jacmod/layout_rules.py`` reads a GDS
with the KLayout Python module, flattens the top cell and checks the latch-up
tie distance LU.b and the wide-line spacing rules of Metal1 to Metal5 and
TopMetal2. It is run on a drawn block as

.. code-block:: text

   PYTHONPATH=python python3 -m jacmod.layout_rules build/layout/comparator.gds

and takes ``--top CELL`` when the file holds several top cells.

Layers and derived areas
~~~~~~~~~~~~~~~~~~~~~~~~

The layer numbers come from the layer table of the SG13G2 layout rules
(chapter 2), and the derived areas follow the special layer configuration of
the same document (section 4.2). The kit's KLayout DRC deck derives them the
same way.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer/datatype
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - nSD, nSD block
     - 7/0, 7/21
   * - Metal1, Metal2, Metal3, Metal4, Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - PWell, PWell block
     - 46/0, 46/21
   * - TopMetal2
     - 134/0

.. list-table::
   :header-rows: 1

   * - Derived area
     - Definition used
   * - PWell
     - not (NWell or PWell block), or PWell drawing, over the cell extent plus 1 um
   * - nSD
     - not (pSD or nSD block), or nSD drawing
   * - N+ area outside a well
     - Activ and nSD and PWell
   * - substrate tie
     - Activ and pSD and PWell, counted only where a Cont on it is covered by Metal1

Only drawing datatypes are read. Pins, fillers and the Activ mask layer are
left out.

LU.b
~~~~

Every part of an N+ area outside NWell must lie within 20 um of a contacted
substrate tie. We grow every tie by 20 um with a Minkowski sum and report the
parts of N+ area left outside. Note that this is stricter than a test of whole
shapes: a 45 um long N+ strip with a tie at one end fails on its far 24 um,
although the shape as a whole touches the grown tie.

The grown disc is a 128-sided polygon, so we grow every tie twice, once by a
polygon inside the 20 um circle and once by one around it. A part outside the
larger growth is a violation. A part between the two lies within about 6 nm of
20 um and is reported as undecided, which also fails.

Wide-line spacing
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Line wider than (um)
     - Parallel run above (um)
     - Space at least (um)
   * - M1.e
     - Metal1
     - 0.30
     - 1.0
     - 0.22
   * - M1.f
     - Metal1
     - 10.0
     - 10.0
     - 0.60
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10.0
     - 10.0
     - 0.60
   * - TM2.bR
     - TopMetal2
     - 5.0
     - 50.0
     - 5.0

The wide parts of a layer are found by an opening, shrinking the merged layer
by half the width and growing it back, which keeps exactly the parts wider
than the width. We then run a Euclidean space check of the layer against
itself at the rule's space (so notches count too) and keep the edge pairs that
have an edge on a wide part, where the projection of the other edge onto that
wide part is longer than the run.

We first tried a two-layer separation check of the layer against its own wide
part. It missed two wide lines facing each other at 0.2 um, because the
coincident edges of the wide line itself shield the measurement. The check of
the layer against itself has no such blind spot, and a test covers that case.

Output and exit status
~~~~~~~~~~~~~~~~~~~~~~

Every violation is printed on one line with its rule, its place as a box in
um and the measured figure, for example

.. code-block:: text

   M1.e violation at (0.500, 0.000) to (0.700, 5.000) um: Metal1 space 0.200 um beside a line wider than 0.3 um over a run of 5.000 um, needs 0.22 um
   LU.b violation at (21.000, 0.000) to (45.000, 1.000) um: N+ area of 24.000 um^2 farther than 20 um from a substrate tie

A table of violations and undecided places for every rule follows, with the
number of N+ areas and substrate ties that were compared, and a last line of
LAYOUT RULES PASS, FAIL, UNDECIDED or NOT CHECKED.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - no violation and nothing undecided
   * - 1
     - at least one violation
   * - 2
     - undecided places only, or the layout could not be checked

A layout cannot be checked when the file is missing or does not read, has no
top cell or several without ``--top``, names a top cell that it lacks,
references a cell that it does not define, has an empty top cell, has no shape
on any layer that the rules read, or has a rule value off its database grid.

Result on the comparator
~~~~~~~~~~~~~~~~~~~~~~~~

On ``build/layout/comparator.gds`` as drawn by ``layout/comparator.tcl``
(one top cell, 20.0 by 24.3 um, database unit 1 nm), the script reports no
violation and nothing undecided (LAYOUT RULES PASS). It compared 6 N+ areas
against 2 substrate ties, the contacted strips along the lower and upper
edges. Metal1 is wider than 0.3 um only in the two supply networks (rails and
edge straps), and Metal2 wider than 0.39 um only at the 0.4 um via pads and
the 1 um link between two of them at the foot of the OUTN riser. The layout has no Metal4, Metal5 or TopMetal2. The script was not run on any
other block, since none is drawn yet.

Tests
~~~~~

The tests draw their own small layouts with the KLayout module into a
temporary folder (``python/jacmod/test_layout_rules.py``).

.. list-table::
   :header-rows: 1

   * - Test
     - Layout and expected result
   * - tie distance
     - far end of an N+ area 19.99, 20.0 and 20.01 um from a tie, tie on the left and on the right: pass, pass, fail
   * - Euclidean distance
     - far corner 14.1 um and 14.2 um off in x and y (19.94 and 20.08 um): pass, fail
   * - long N+ area
     - 43.5 um strip next to a tie: fails on the part beyond 21 um, reported at that place
   * - tie without Metal1, tie inside NWell
     - fail
   * - N+ inside NWell
     - needs no tie, passes
   * - N+ is Activ without pSD
     - p+ Activ far from a tie passes, the same Activ without pSD fails
   * - ring tie
     - N+ in the middle of a ring 19 um away passes with one contact 27 um away, fails without Metal1
   * - disc polygons
     - inner polygon inside the circle, outer one around it
   * - Metal1 spacing
     - 0.5 um and 0.2 um lines, wide one first and second: 0.2 and 0.219 um space fail, 0.22 passes, 1.0 um run passes, 1.01 fails, 0.30 um width passes, 0.31 fails
   * - Metal2 to Metal5 spacing
     - both orders: 0.40 um line at 0.23 um fails, 0.39 um line passes, 0.24 um space passes
   * - 10 um lines, Metal1 and Metal2
     - both orders at 0.5 um: width and run 10.01 fail, either at 10.0 passes
   * - TopMetal2
     - both orders: 5.01 um line at 4.9 um over 50.01 um fails, 5.0 um width, 50.0 um run or 5.0 um space passes
   * - two wide lines facing, notch of a wide U, wide lines placed as instances
     - fail
   * - clean layout
     - passes with the last line LAYOUT RULES PASS
   * - missing file, garbled file, GDS cut in half, file without cells, empty top cell, shapes only on a foreign layer
     - exit status 2
   * - two top cells
     - exit status 2 without ``--top``, 1 with the violating one named, 2 with a name that is not in the file

Tests of the measurements
-------------------------

The Python measurements have short tests with known answers, and a missing or
garbled input must fail. Small inputs written for the tests are kept in
``tests/cases``, and files made elsewhere go in ``tests/fixtures``.

.. list-table::
   :header-rows: 1

   * - Module
     - What the tests cover
   * - bitstream
     - a non-periodic pattern (seeded) whose count differs from the counts one clock early and one clock late; DOUT at 0.5 +/- 0.15 VDD refused as undecided and at +/- 0.25 VDD read as 0 or 1; settle + count rising edges accepted and one more refused; a ragged row and a header-only table fail; a four-clock table from ``tests/cases`` gives 3 ones from the first edge and 2 from the second
   * - comparator_sweep
     - a capacitance of abc, 1.4.4, inf, -14.4 or 0 fails; a garbled repeat of a good figure fails; a negative decision time fails; figures are taken by name in any order; both netlists are drawn, each from its own log (a 1.3 times slower extracted log prints 1.3 times the schematic's time); a missing log, a missing point of either netlist or only one netlist draws nothing
   * - recovery
     - 64 ones, 20 zeros and then the 5-of-8 pattern of +0.25 FS recover in 17 clocks (windows from clock 17 hold 9 or 10 ones, from clock 16 only 8), 30 zeros in 27, none in 0, and a step at clock 72 counts from its own clock; the inverted stream, half the density, a stream that settles in its last 32 clocks, a value other than 0 or 1, a step outside the record and a short record fail; the command reads a wrdata table with DOUT changing on the falling edge, and a wrong edge count, a ragged row and a missing file fail
   * - overload
     - the deck changes at the drive boundary and no segment crosses it, a stop near the boundary reruns tight within its own level, a tight stop fails; the level copy replaces exactly one vin_diff line and makes includes absolute, and a deck with none or two such lines, or a missing deck, fails
   * - switch_ron
     - a three-point sweep from ``tests/cases`` with its columns in another order is read by name; a plot is written; a negative or NaN on-resistance, a falling or repeated sweep voltage (a second sweep appended), a garbled value, a ragged row, a missing column, a header-only file and a missing file fail
   * - netlists
     - every internal net of a cell (not a port) reaches at least two devices, estimated wire loads left out; every cell and level instantiated in ``spice/`` connects each port to the net of its own name or to the net listed for it, so a reordered port list fails; every kit model in the list is used

The port-order test lists every connection whose net is not named as the
port. In integrator1, unit 0 takes the self-test selects (SIN0 to SN0B) and
units 1 to 3 the DAC controls (DP to DNB) on their SP to SNB ports, and every
unit and branch2 take VREFP on VCMI. Each OTA takes the summing nodes on its
inputs, its outputs crossed, and CMX on both CMS and CMG. In jacmod_core the
integrators, the comparator and decision_logic connect through OUT1P to
OUT2N, IB_OTA1, IB_OTA2, IB_CMP, P1B (on the comparator's RST), CMPP and CMPN.
The kit-model list holds only sg13_lv_nmos, sg13_lv_pmos and cap_cmim, the
models that the cells use. The resistor models and the standard cells were
dropped from it because no cell uses them.

References
----------

These documents are not held in the repository. They are cited by title and
section.

.. list-table::
   :header-rows: 1

   * - Document
     - Sections cited
   * - JACMOD specification
     - ranges of supply, temperature and input
   * - JACMOD architecture
     - Loop, Budgets
   * - MIDAS transient-design report (graduation report, Philips Consumer
       Electronics IC laboratory)
     - chapter 5 (the simple latch and its three transient phases, design
       knowledge) and chapter 6 (clocked comparator)
   * - SG13G2 layout rules (the kit's design rule manual)
     - chapter 2 (layer table), section 4.2 (special layer configuration),
       LU.b, M1.e/f to M5.e/f, TM2.bR
