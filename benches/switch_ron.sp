JACMOD transmission gate on-resistance and charge-path current

* One cell instance per gate under test, with only that gate closed. The
* gate's port side follows the sweep net x, and a source from x forces the
* plate node inside the cell, so the source current is the gate current.

vhi hi 0 {vdd}
vx x 0 0.85
vfix_cm cm 0 0.6
vfix_rp refp 0 0.85
vfix_rn refn 0 0.35

* input_unit pins: VDDA VSSA VINP VINN VCM VREFP VREFN VCMI SUMP SUMN
* P1 P1B P2 P2B SIN SINB SCM SCMB SP SPB SN SNB

* top plate to VCMI (P1)
xt1 hi 0 cm cm cm refp refn x refp refp hi 0 0 hi 0 hi 0 hi 0 hi 0 hi input_unit
vft1 xt1.topp x 0.01
* top plate to the summing node (P2)
xt2 hi 0 cm cm cm refp refn refp x refp 0 hi hi 0 0 hi 0 hi 0 hi 0 hi input_unit
vft2 xt2.topp x 0.01
* bottom plate to VINP (SIN)
xin hi 0 x cm cm refp refn refp refp refp 0 hi 0 hi hi 0 0 hi 0 hi 0 hi input_unit
vfin xin.botp x 0.01
* bottom plate to VCM (SCM)
xcm hi 0 cm cm x refp refn refp refp refp 0 hi 0 hi 0 hi hi 0 0 hi 0 hi input_unit
vfcm xcm.botp x 0.01
* bottom plate to VREFP (SP)
xsp hi 0 cm cm cm x refn refp refp refp 0 hi 0 hi 0 hi 0 hi hi 0 0 hi input_unit
vfsp xsp.botp x 0.01
* bottom plate to VREFN (SN)
xsn hi 0 cm cm cm refp x refp refp refp 0 hi 0 hi 0 hi 0 hi 0 hi hi 0 input_unit
vfsn xsn.botp x 0.01

* branch2 pins: VDDA VSSA INP INN VREFP VREFN VCMI SUMP SUMN
* P1 P1B P2 P2B P1D P1DB SP SPB SN SNB

xbt1 hi 0 cm cm refp refn x refp refp hi 0 0 hi 0 hi 0 hi 0 hi branch2
vfbt1 xbt1.topp x 0.01
xbt2 hi 0 cm cm refp refn refp x refp 0 hi hi 0 0 hi 0 hi 0 hi branch2
vfbt2 xbt2.topp x 0.01
xbin hi 0 x cm refp refn refp refp refp 0 hi 0 hi hi 0 0 hi 0 hi branch2
vfbin xbin.botp x 0.01
xbsp hi 0 cm cm x refn refp refp refp 0 hi 0 hi 0 hi hi 0 0 hi branch2
vfbsp xbsp.botp x 0.01
xbsn hi 0 cm cm refp x refp refp refp 0 hi 0 hi 0 hi 0 hi hi 0 branch2
vfbsn xbsn.botp x 0.01

.control
set wr_singlescale
set wr_vecnames

* charge path: the plate 0.14 V above and below the driven side
foreach step 0.14 -0.14
  if $step > 0
    set side = up
  else
    set side = down
  end
  foreach src vft1 vft2 vfsp vfsn vfbt1 vfbt2 vfbsp vfbsn
    alter $src dc=$step
  end

  alter vx dc=0.85
  op
  foreach name t1 t2 sp bt1 bt2 bsp
    let current = 1e6*abs(i(vf$name))
    set i_{$name}_$side = "$&current"
  end

  alter vx dc=0.35
  op
  foreach name sn bsn
    let current = 1e6*abs(i(vf$name))
    set i_{$name}_$side = "$&current"
  end
end
let top_plate_ua = min($i_t2_up, $i_t2_down)
let top_vcmi_ua = min($i_t1_up, $i_t1_down)
let dac_vrefp_ua = min($i_sp_up, $i_sp_down)
let dac_vrefn_ua = min($i_sn_up, $i_sn_down)
let b2_top_plate_ua = min($i_bt2_up, $i_bt2_down)
let b2_top_vcmi_ua = min($i_bt1_up, $i_bt1_down)
let b2_dac_vrefp_ua = min($i_bsp_up, $i_bsp_down)
let b2_dac_vrefn_ua = min($i_bsn_up, $i_bsn_down)
echo "top_plate_ua = $&top_plate_ua"
echo "top_vcmi_ua = $&top_vcmi_ua"
echo "dac_vrefp_ua = $&dac_vrefp_ua"
echo "dac_vrefn_ua = $&dac_vrefn_ua"
echo "b2_top_plate_ua = $&b2_top_plate_ua"
echo "b2_top_vcmi_ua = $&b2_top_vcmi_ua"
echo "b2_dac_vrefp_ua = $&b2_dac_vrefp_ua"
echo "b2_dac_vrefn_ua = $&b2_dac_vrefn_ua"
let vmax = v(hi)

* on-resistance against the passed voltage, 10 mV across each gate
foreach src vft1 vft2 vfin vfcm vfsp vfsn vfbt1 vfbt2 vfbin vfbsp vfbsn
  alter $src dc=0.01
end
dc vx 0 $&vmax 0.01
let ron_top_vcmi = 0.01/abs(i(vft1))/1000
let ron_top_sum = 0.01/abs(i(vft2))/1000
let ron_input = 0.01/abs(i(vfin))/1000
let ron_vcm = 0.01/abs(i(vfcm))/1000
let ron_vrefp = 0.01/abs(i(vfsp))/1000
let ron_vrefn = 0.01/abs(i(vfsn))/1000
let ron_b2_top_vcmi = 0.01/abs(i(vfbt1))/1000
let ron_b2_top_sum = 0.01/abs(i(vfbt2))/1000
let ron_b2_sample = 0.01/abs(i(vfbin))/1000
let ron_b2_vrefp = 0.01/abs(i(vfbsp))/1000
let ron_b2_vrefn = 0.01/abs(i(vfbsn))/1000
wrdata switch_ron.dat ron_top_vcmi ron_top_sum ron_input ron_vcm ron_vrefp ron_vrefn ron_b2_top_vcmi ron_b2_top_sum ron_b2_sample ron_b2_vrefp ron_b2_vrefn

let missing = 0
let ron_input_max = -1
let ron_vcm_mid = -1
let ron_b2_sample_max = -1
meas dc ron_input_max max ron_input from=0.35 to=0.85
meas dc ron_vcm_mid find ron_vcm at=0.6
meas dc ron_b2_sample_max max ron_b2_sample from=0.2 to=1.0
if min(min(ron_input_max, ron_vcm_mid), ron_b2_sample_max) <= 0
  let missing = 1
end

if missing = 0
  echo "input_ron_max_kohm = $&ron_input_max"
  echo "vcm_ron_kohm = $&ron_vcm_mid"
  echo "branch2_sample_ron_max_kohm = $&ron_b2_sample_max"
else
  echo "on-resistance sweep incomplete, no figures"
end
.endc
.end
