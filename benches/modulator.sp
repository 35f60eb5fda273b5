JACMOD modulator at +0.25 of full scale, 16 clocks of settling and 256 counted

* The circuit alone: python/jacmod/segmented.py runs its 272 clocks in
* segments, sets the options and keeps CLK and DOUT for the count.

.param tclk = 1953.125n
.param vin_diff = 0.125
vdda vdda_src 0 {vdd}
.include pins.spice

* summing nodes start at VCMI and outputs at VCM; power-up is the startup bench's
.ic v(xdut.xint1.sump)=0.85 v(xdut.xint1.sumn)=0.85 v(xdut.xint2.sump)=0.85 v(xdut.xint2.sumn)=0.85
.ic v(xdut.out1p)=0.6 v(xdut.out1n)=0.6 v(xdut.out2p)=0.6 v(xdut.out2n)=0.6

.end
