JACMOD power-up with the clock running, 40 clocks

* VDDA ramps from 0 in 10 us with the clock already running and the input
* at zero. Every node starts from 0 V, so the summing nodes must find VCMI
* through the top-plate gates alone.

.param tclk = 1953.125n
.param vin_diff = 0
vdda vdda_src 0 pwl(0 0 10u {vdd})
.include pins.spice

* gear: the trapezoidal run stops on a clock edge during the ramp (design notes)
* Tight truncation error and tolerance: with the defaults ngspice stops on some
* clock edges with a timestep failure (see the design notes).
.option trtol=1 reltol=1e-4
.option method=gear

.control
save v(vdda_src) v(vcm) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) i(vdda)
tran 20n 78.3u
if time[length(time) - 1] < 78.29u
  echo "startup: the transient stopped early"
  quit 1
end
let supply = v(vdda_src)[length(v(vdda_src)) - 1]
let tclk = 1953.125n
let tlast = 100n + 39 * tclk
let tend = 100n + 40 * tclk
let tpower = 100n + 24 * tclk

* common mode over the last whole clock
let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2 - v(vcm)
let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2 - v(vcm)
meas tran cm1_avg avg cm1 from=$&tlast to=$&tend
meas tran cm2_avg avg cm2 from=$&tlast to=$&tend
let cm_error_mv = 1000 * max(abs(cm1_avg), abs(cm2_avg))

* VDDA power over the last 16 clocks
meas tran idda avg i(vdda) from=$&tpower to=$&tend
let power_uw = -1e6 * idda * supply
if (power_uw <= 0)
  echo "startup: VDDA delivers no power"
  quit 1
end
print cm_error_mv power_uw
.endc
.end
