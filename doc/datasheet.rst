JACMOD datasheet
================

JACMOD is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for a biopotential channel. Two delaying integrators
(Cs/Ci = 0.5 each) feed a clocked comparator, and the 1-bit DAC level is
sampled on the same capacitors as the input. At a 512 kHz clock and OSR 256
the band is 1 kHz. Full scale is VREFP - VREFN = 0.5 V differential, so an
input of +0.25 FS (+125 mV) gives a ones density of 0.625. Measured figures
are in the results table of the README, each with its bench and corner.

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
     - analog supply of every block
   * - VINP, VINN
     - input
     - 0.35 to 0.85 V each
     - differential input, driven through up to 1 kohm a side
   * - VREFP, VREFN, VCM
     - input
     - 0.85, 0.35, 0.6 V
     - references, 100 ohm with 10 pF at the pin
   * - IBIAS
     - input
     - 5 uA into the pin
     - bias current; the pin sits at 0.55 to 0.72 V
   * - CLK
     - input
     - 512 kHz, VDDA levels
     - clock; P1 follows CLK high, the comparator decides as CLK rises
   * - HOLD, UNIT
     - input
     - VDDA levels
     - self-test selects of the core, low in operation
   * - DOUT
     - output
     - VDDA levels
     - bitstream, 1 when the input is positive, changes on the falling CLK
       edge, drives 1 pF

The test-mode controller with TEST, SO and the VDDD supply is not built
yet, so the core is specified here with HOLD and UNIT as its pins.

Input common mode
-----------------

The pin range of each input is wider than the range of input common mode
(VINP + VINN)/2 in which the modulator meets its rows. Charge conservation
puts the first summing nodes at VCMI + VCM - Vicm (VCMI = VREFP), so an input
common mode below VCM lifts them above 0.85 V, where the first OTA's input
pair runs out of headroom. The input common mode must lie from 0.60 to
0.65 V, which keeps the summing nodes from 0.85 down to 0.80 V. For example,
VINP = 0.6 V with VINN = 0.35 V is a legal +0.5 FS input on the pins, but its
common mode of 0.475 V is outside the range, and at the slow corner the first
OTA's gain falls from 63.9 dB at 0.85 V to 53.3 dB at 0.90 V on its summing
nodes (ota1_loop, schematic).

Power and area
--------------

The analog supply power is taken from the VDDA current of the startup bench
over its last 16 clocks.

.. list-table:: area, from the drawn layouts
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - comparator
     - 25.0 um by 21.2 um
     - 530 um2 (comparator.area_um2, signoff/comparator.toml)

The other blocks are not drawn yet, so the area of the whole modulator is not
reported.

.. image:: comparator_layout.png
   :alt: comparator layout
