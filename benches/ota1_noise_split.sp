ota1 noise by device group, schematic netlist

* The groups are read by the schematic's device names, which an extracted
* netlist does not keep, so this deck runs only on the schematic (make
* ota1-noise-split, with --schematic). Every figure is a .noise estimate.

.include ota1_noise_circuit.spice

.control
op
let ocm = (v(outp) + v(outn))/2
let bad = abs(ocm - 0.6) gt 0.05 or abs(v(outp2) + v(outn2) - 1.2) gt 0.1 or abs(v(outp2) - v(outn2)) gt 0.01
if bad
  echo "ota1_noise_split: the operating point is off its mark"
  quit 1
end

noise v(outp2, outn2) vin2 dec 50 8 1k 1
let flicker = noise2.inoise_total^2

* flicker by device group, as shares of the output noise. Every device with
* flicker of weight sits in the first stage and reaches the output through
* the same gain, so the shares hold for the input-referred figure. ngspice
* labels the per-generator input-referred vectors of OSDI devices one place
* off, so the output vectors are read.
set gens = ( flicker idid igig rgate )
let fl_loads = 0
foreach d xm3a xm3b xm4a xm4b
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_loads = fl_loads + $name^2
  end
end
let fl_pair = 0
foreach d xm1 xm2
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_pair = fl_pair + $name^2
  end
end
let fl_output = 0
foreach d xm5 xm6
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_output = fl_output + $name^2
  end
end
foreach d xm7 xm8
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_output = fl_output + $name^2
  end
end
let fl_nulling = 0
foreach d xmz1 xmz2
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_nulling = fl_nulling + $name^2
  end
end
let fl_bias = 0
foreach d xmbp xmdp xmx1 xmx2 xmza xmzd
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_pmos_{$g}
    let fl_bias = fl_bias + $name^2
  end
end
foreach d xmt1 xmt2 xmt3 xmt4 xmb xmnb xmc xmzb
  foreach g $gens
    set name = noise2.onoise_total_n.xopen.{$d}.nsg13_lv_nmos_{$g}
    let fl_bias = fl_bias + $name^2
  end
end
let fl_out = noise2.onoise_total^2

noise v(sump, sumn) vin dec 20 100k 1g 1
let thermal = onoise_total^2/256

* sampled thermal noise by device group
let th_loads = 0
foreach d xm3a xm3b xm4a xm4b
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_loads = th_loads + $name^2
  end
end
let th_pair = 0
foreach d xm1 xm2
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_pair = th_pair + $name^2
  end
end
let th_output = 0
foreach d xm5 xm6
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_output = th_output + $name^2
  end
end
foreach d xm7 xm8
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_output = th_output + $name^2
  end
end
let th_nulling = 0
foreach d xmz1 xmz2
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_nulling = th_nulling + $name^2
  end
end
let th_bias = 0
foreach d xmbp xmdp xmx1 xmx2 xmza xmzd
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_pmos_{$g}
    let th_bias = th_bias + $name^2
  end
end
foreach d xmt1 xmt2 xmt3 xmt4 xmb xmnb xmc xmzb
  foreach g $gens
    set name = noise4.onoise_total_n.xdut.{$d}.nsg13_lv_nmos_{$g}
    let th_bias = th_bias + $name^2
  end
end

let flick = noise2.flicker
let therm = noise4.thermal
echo "flicker_v2 = $&flick"
echo "thermal_sampled_v2 = $&therm"

* noise split, V2 in band
let share = noise2.flicker/noise2.fl_out
let fgroup = 0
let tgroup = 0
let fsum = 0
let tsum = 0
foreach grp loads pair output nulling bias
  let fgroup = noise2.fl_{$grp}*share
  let tgroup = noise4.th_{$grp}/256
  let fsum = fsum + fgroup
  let tsum = tsum + tgroup
  echo "flicker_{$grp}_v2 = $&fgroup"
  echo "thermal_{$grp}_v2 = $&tgroup"
end
let fother = flick - fsum
let tother = therm - tsum
echo "flicker_other_v2 = $&fother"
echo "thermal_other_v2 = $&tother"
.endc
.end
