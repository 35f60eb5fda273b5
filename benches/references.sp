JACMOD reference, VCM and input currents and DOUT delay at +0.25 FS, 24 clocks

* The pins are driven as in the modulator bench (100 ohm and 10 pF at each
* reference and VCM, 1 kohm a side at the input). Averages and pin movement
* are taken over the last 16 clocks. DOUT delay runs from CLK falling
* through VDDA/2 to DOUT crossing VDDA/2 into its 1 pF.

.param tclk = 1953.125n
.param vin_diff = 0.125
vdda vdda_src 0 {vdd}
.include pins.spice

.ic v(xdut.xint1.sump)=0.85 v(xdut.xint1.sumn)=0.85 v(xdut.xint2.sump)=0.85 v(xdut.xint2.sumn)=0.85
.ic v(xdut.out1p)=0.6 v(xdut.out1n)=0.6 v(xdut.out2p)=0.6 v(xdut.out2n)=0.6

.option trtol=1 reltol=1e-4

.control
save i(vrefp) i(vrefn) i(vcm) i(vinp) i(vinn) v(vrefp) v(vrefn) v(vcm) v(clk) v(dout) v(vdda_src)
tran 20n 46.975u
if time[length(time) - 1] < 46.97u
  echo "references: the transient stopped early"
  quit 1
end
let tclk = 1953.125n
let supply_v = v(vdda_src)[length(v(vdda_src)) - 1]
let from = 100n + 8 * tclk
let to = 100n + 24 * tclk

* current delivered by each source, so positive out of the source into the chip
let out_refp = -i(vrefp)
let out_refn = -i(vrefn)
let out_cm = -i(vcm)
let out_inp = -i(vinp)
let out_inn = -i(vinn)
meas tran refp_avg avg out_refp from=$&from to=$&to
meas tran refn_avg avg out_refn from=$&from to=$&to
meas tran cm_avg avg out_cm from=$&from to=$&to
meas tran inp_avg avg out_inp from=$&from to=$&to
meas tran inn_avg avg out_inn from=$&from to=$&to
meas tran refp_peak max out_refp from=$&from to=$&to
meas tran refn_low min out_refn from=$&from to=$&to
meas tran refp_pin_max max v(vrefp) from=$&from to=$&to
meas tran refp_pin_min min v(vrefp) from=$&from to=$&to
meas tran refn_pin_max max v(vrefn) from=$&from to=$&to
meas tran refn_pin_min min v(vrefn) from=$&from to=$&to
meas tran cm_pin_max max v(vcm) from=$&from to=$&to
meas tran cm_pin_min min v(vcm) from=$&from to=$&to

let vrefp_ua = 1e6 * refp_avg
let vrefn_ua = 1e6 * refn_avg
let vcm_ua = 1e6 * cm_avg
let vinp_ua = 1e6 * inp_avg
let vinn_ua = 1e6 * inn_avg
let vrefp_pc = 1e12 * refp_avg * tclk
let vrefn_pc = 1e12 * refn_avg * tclk
let vrefp_peak_ma = 1e3 * refp_peak
let vrefn_peak_ma = -1e3 * refn_low
* largest movement of each pin from its source level
let vrefp_pin_mv = 1e3 * abs(refp_pin_max - 0.85)
if abs(refp_pin_min - 0.85) > abs(refp_pin_max - 0.85)
  let vrefp_pin_mv = 1e3 * abs(refp_pin_min - 0.85)
end
let vrefn_pin_mv = 1e3 * abs(refn_pin_max - 0.35)
if abs(refn_pin_min - 0.35) > abs(refn_pin_max - 0.35)
  let vrefn_pin_mv = 1e3 * abs(refn_pin_min - 0.35)
end
let vcm_pin_mv = 1e3 * abs(cm_pin_max - 0.6)
if abs(cm_pin_min - 0.6) > abs(cm_pin_max - 0.6)
  let vcm_pin_mv = 1e3 * abs(cm_pin_min - 0.6)
end
print vrefp_ua vrefn_ua vcm_ua vinp_ua vinn_ua vrefp_pc vrefn_pc vrefp_peak_ma vrefn_peak_ma
print vrefp_pin_mv vrefn_pin_mv vcm_pin_mv

* DOUT delay over every change of DOUT in the last 16 clocks
let half = supply_v / 2
let k = 8
let dout_changes = 0
let delay_min = 1
let delay_max = 0
while k < 24
  let from_edge = 100n + k * tclk + tclk / 2 - 20n
  let clk_fall = -1
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&from_edge
  if clk_fall < from_edge | clk_fall > from_edge + 40n
    echo "references: no falling CLK edge in clock $&k"
    quit 1
  end
  let dout_cross = -1
  meas tran dout_cross when v(dout)=$&half cross=1 td=$&clk_fall
  if dout_cross > clk_fall & dout_cross < clk_fall + 100n
    let delay = dout_cross - clk_fall
    let dout_changes = dout_changes + 1
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
  end
  let k = k + 1
end
if dout_changes < 4
  echo "references: DOUT changed in only $&dout_changes of 16 clocks"
  quit 1
end
let dout_delay_min_ns = 1e9 * delay_min
let dout_delay_max_ns = 1e9 * delay_max
print dout_changes dout_delay_min_ns dout_delay_max_ns
.endc
.end
