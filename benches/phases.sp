JACMOD phase generator timing under the switch loads

.param tclk = 1953.125n

* supply and clock, as the bench drives the chip
vdda vdda_src 0 {vdd}
rdda vdda_src VDDA 1
rssa VSSA 0 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src CLK 50

xdut VDDA VSSA CLK P1 P1B P2 P2B P1D P1DB P2D P2DB phase_gen

* real gate loads: four Cs1 units and Cs2, bottom plates parked on the input
vref_p refp 0 0.85
vref_n refn 0 0.35
vcm cm 0 0.6
vsump sump 0 0.85
vsumn sumn 0 0.85
von on 0 {vdd}
xu0 VDDA VSSA cm cm cm refp refn refp sump sumn P1 P1B P2 P2B on 0 0 on 0 on 0 on input_unit
xu1 VDDA VSSA cm cm cm refp refn refp sump sumn P1 P1B P2 P2B on 0 0 on 0 on 0 on input_unit
xu2 VDDA VSSA cm cm cm refp refn refp sump sumn P1 P1B P2 P2B on 0 0 on 0 on 0 on input_unit
xu3 VDDA VSSA cm cm cm refp refn refp sump sumn P1 P1B P2 P2B on 0 0 on 0 on 0 on input_unit
xb2 VDDA VSSA cm cm refp refn refp sump sumn P1 P1B P2 P2B P1D P1DB 0 on 0 on branch2

* the two OTAs' CMFB switches, the comparator reset, decision_logic inputs and wiring
* (the select gates take about 26 fF on P1D and 32 fF on P2D at typ)
cl_p1 P1 0 220f
cl_p1b P1B 0 230f
cl_p2 P2 0 220f
cl_p2b P2B 0 220f
cl_p1d P1D 0 45f
cl_p1db P1DB 0 20f
cl_p2d P2D 0 45f
cl_p2db P2DB 0 20f

* edges need tight truncation error control, default trtol puts the lag 0.4 ns off
.option trtol=0.5

.control
save v(P1) v(P1B) v(P2) v(P2B) v(P1D) v(P1DB) v(P2D) v(P2DB) v(VDDA) i(vdda)
tran 0.05n 4.08u 0 2n

let half = 0.5*v(VDDA)[0]
let lo = 0.1*v(VDDA)[0]
let hi = 0.9*v(VDDA)[0]

* sentinel values stay in place if an edge is missing
let missing = 0

* P1 to P2 after the falling clock edges at 1077 ns and 3030 ns, P2 to P1 after 2053 ns and 4006 ns
let gaps = vector(4)
let lag1 = vector(2)
let lag2 = vector(2)
let k = 0
foreach td 1000n 2950n
  foreach name p1_off p1d_off p1b_off p1db_off p2_on p2d_on p2b_on p2db_on
    let $name = -1
  end
  meas tran p1_off when v(P1)=$&half fall=1 td=$td
  meas tran p1d_off when v(P1D)=$&half fall=1 td=$td
  meas tran p1b_off when v(P1B)=$&half rise=1 td=$td
  meas tran p1db_off when v(P1DB)=$&half rise=1 td=$td
  meas tran p2_on when v(P2)=$&half rise=1 td=$td
  meas tran p2d_on when v(P2D)=$&half rise=1 td=$td
  meas tran p2b_on when v(P2B)=$&half fall=1 td=$td
  meas tran p2db_on when v(P2DB)=$&half fall=1 td=$td
  if min(min(min(p1_off, p1d_off), min(p1b_off, p1db_off)), min(min(p2_on, p2d_on), min(p2b_on, p2db_on))) < 0
    let missing = 1
  end
  let last = max(max(p1_off, p1d_off), max(p1b_off, p1db_off))
  let first = min(min(p2_on, p2d_on), min(p2b_on, p2db_on))
  let gaps[k] = first - last
  let lag1[k] = p1d_off - p1_off
  let k = k + 1
end
let k = 0
foreach td 2000n 3950n
  foreach name p2_off p2d_off p2b_off p2db_off p1_on p1d_on p1b_on p1db_on
    let $name = -1
  end
  meas tran p2_off when v(P2)=$&half fall=1 td=$td
  meas tran p2d_off when v(P2D)=$&half fall=1 td=$td
  meas tran p2b_off when v(P2B)=$&half rise=1 td=$td
  meas tran p2db_off when v(P2DB)=$&half rise=1 td=$td
  meas tran p1_on when v(P1)=$&half rise=1 td=$td
  meas tran p1d_on when v(P1D)=$&half rise=1 td=$td
  meas tran p1b_on when v(P1B)=$&half fall=1 td=$td
  meas tran p1db_on when v(P1DB)=$&half fall=1 td=$td
  if min(min(min(p2_off, p2d_off), min(p2b_off, p2db_off)), min(min(p1_on, p1d_on), min(p1b_on, p1db_on))) < 0
    let missing = 1
  end
  let last = max(max(p2_off, p2d_off), max(p2b_off, p2db_off))
  let first = min(min(p1_on, p1d_on), min(p1b_on, p1db_on))
  let gaps[k + 2] = first - last
  let lag2[k] = p2d_off - p2_off
  let k = k + 1
end

* slowest 10-90 % edge of the four main phases
let edges = vector(8)
let k = 0
foreach node P1 P2 P1D P2D
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=$&lo rise=1 td=1900n targ v($node) val=$&hi rise=1 td=1900n
  meas tran tf trig v($node) val=$&hi fall=1 td=2900n targ v($node) val=$&lo fall=1 td=2900n
  if min(tr, tf) < 0
    let missing = 1
  end
  let edges[k] = tr
  let edges[k + 1] = tf
  let k = k + 2
end

* supply current over two whole clocks
let idd = 1
meas tran idd avg i(vdda) from=100n to=4006.25n
if idd > 0
  let missing = 1
end

if missing = 0
  let nonoverlap_ns = 1e9*vecmin(gaps)
  let p1d_lag_ns = 1e9*vecmin(lag1)
  let p2d_lag_ns = 1e9*vecmin(lag2)
  let edge_ns = 1e9*vecmax(edges)
  let idd_ua = -1e6*idd
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "p1d_lag_ns = $&p1d_lag_ns"
  echo "p2d_lag_ns = $&p2d_lag_ns"
  echo "edge_ns = $&edge_ns"
  echo "idd_ua = $&idd_ua"
else
  echo "phase edge missing, no figures"
end
.endc
.end
