JACMOD overload recovery, 1.0 FS for 64 clocks and then +0.25 FS

* The circuit alone: python/jacmod/overload.py runs it in segments at the
* overload level and then at the release level, which it writes over the
* vin_diff line below.

.param tclk = 1953.125n
.param vin_diff = 0.5
vdda vdda_src 0 {vdd}
.include pins.spice

* summing nodes start at VCMI and outputs at VCM, as in the modulator bench
.ic v(xdut.xint1.sump)=0.85 v(xdut.xint1.sumn)=0.85 v(xdut.xint2.sump)=0.85 v(xdut.xint2.sumn)=0.85
.ic v(xdut.out1p)=0.6 v(xdut.out1n)=0.6 v(xdut.out2p)=0.6 v(xdut.out2n)=0.6

.end
