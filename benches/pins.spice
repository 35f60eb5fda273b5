* jacmod_core with every pin driven as the bench drives the chip
* Decks that include this define vdda_src, .param tclk and .param vin_diff.

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/jacmod_core.spice
.include sources.spice

* input, 1 kohm a side
vinp inp_src 0 {0.6 + vin_diff/2}
rinp inp_src VINP 1k
vinn inn_src 0 {0.6 - vin_diff/2}
rinn inn_src VINN 1k

cdout DOUT 0 1p


xdut VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS CLK HOLD UNIT DOUT jacmod_core
