* comparator_delay: decision time at +/-1 mV and DOUT glitches, comparator with decision_logic

.param tclk=1.953125u t0=100n
.param rsrc=5k vcm=0.6 vbig=0.8 vsmall=1m

* supplies and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdda 1
Vss vssa 0 0
Ibn vdda ibn 5u

* phases through 50 ohm, 1 ns edges
Vp1 p1_src 0 PULSE(0 {vdd} {t0} 1n 1n 948n {tclk})
Vrst rst_src 0 PULSE({vdd} 0 {t0} 1n 1n 948n {tclk})
Vp1d p1d_src 0 PULSE(0 {vdd} {t0+1n} 1n 1n 950n {tclk})
Vp2 p2_src 0 PULSE(0 {vdd} {t0+955n} 1n 1n 992n {tclk})
Vp2d p2d_src 0 PULSE(0 {vdd} {t0+956n} 1n 1n 994n {tclk})
Rp1 p1_src p1 50
Rrst rst_src rst 50
Rp1d p1d_src p1d 50
Rp2 p2_src p2 50
Rp2d p2d_src p2d 50
Vhold hold 0 0
Vunit unit 0 0

* input: -0.8 V, +1 mV, +0.8 V, -1 mV, one value a clock, changed in the middle of p2; 0.4 V a side is the
* largest second integrator swing, so each 1 mV decision follows the worst overdrive of the other sign
.param tc1={t0+tclk-500n} tc2={t0+2*tclk-500n} tc3={t0+3*tclk-500n}
Vdiff dif 0 PWL(0 {-vbig} {tc1} {-vbig} {tc1+1n} {vsmall} {tc2} {vsmall} {tc2+1n} {vbig} {tc3} {vbig} {tc3+1n} {-vsmall})
Bp inp_src 0 V={vcm}+v(dif)/2
Bn inn_src 0 V={vcm}-v(dif)/2
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

* blocks
Xcmp vdda vssa inp inn rst outp outn ibn comparator
Xlogic vdda vssa outp outn p1 p2 p1d p2d hold unit bit dout
+ sin sinb scm scmb dp dpb dn dnb sin0 sin0b scm0 scm0b sp0 sp0b sn0 sn0b decision_logic

* switch gates of the sampling and DAC units, 30 fF a gate
Csin sin 0 180f
Csinb sinb 0 180f
Cscm scm 0 180f
Cscmb scmb 0 180f
Cdp dp 0 480f
Cdpb dpb 0 480f
Cdn dn 0 480f
Cdnb dnb 0 480f
Csin0 sin0 0 120f
Csin0b sin0b 0 120f
Cscm0 scm0 0 120f
Cscm0b scm0b 0 120f
Csp0 sp0 0 120f
Csp0b sp0b 0 120f
Csn0 sn0 0 120f
Csn0b sn0b 0 120f
Cdout dout 0 1p

.option reltol=1e-4
.tran 2n {t0+4*tclk}
.save v(vdda) v(rst) v(bit) v(dout) v(outp) v(outn)

.control
run
let half = v(vdda)[0]/2
let tr1 = -1
let tr3 = -1
let tup = -1
let tdown = -1
meas tran tr1 when v(rst)=$&half fall=2
meas tran tr3 when v(rst)=$&half fall=4
let from1 = tr1 - 10e-9
let from3 = tr3 - 10e-9
meas tran tup when v(bit)=$&half rise=1 td=$&from1
meas tran tdown when v(bit)=$&half fall=1 td=$&from3
let dup = 1e9*(tup - tr1)
let ddown = 1e9*(tdown - tr3)
let found = 0
if tr1 > 0 & tr3 > 0 & tup > 0 & tdown > 0
  if dup > 0 & dup < 900 & ddown > 0 & ddown < 900
    let found = 1
  end
end
if found = 0
  echo "comparator_delay: a reset edge or a BIT edge was not found"
  quit 1
end
let worst = dup
if ddown > dup
  let worst = ddown
end
* BIT and DOUT must read 0, 1, 1, 0 in the middle of each P2, or no figure is printed
let k = 0
while k < 4
  let tsample = 100e-9 + k*1.953125e-6 + 1.4e-6
  meas tran bit_at find v(bit) at=$&tsample
  meas tran dout_at find v(dout) at=$&tsample
  let want = 0
  if k = 1 | k = 2
    let want = 2*half
  end
  if abs(bit_at - want) > 0.4*half | abs(dout_at - want) > 0.4*half
    echo "comparator_delay: BIT or DOUT is not 0, 1, 1, 0 in clock $&k"
    quit 1
  end
  let k = k + 1
end

echo "decision_up_ns = $&dup"
echo "decision_down_ns = $&ddown"

* DOUT reads 0, 1, 1, 0 after the four clocks: one rise and one fall after the first clock.
* Edges are counted at 30% and 70% of the supply, so a partial pulse counts as well.
let last = length(v(dout)) - 1
let before = last - 1
let late = time[1,$&last] gt (tr1 - 10e-9)
let low = v(dout) gt 0.6*half
let high = v(dout) gt 1.4*half
let edges_low = mean(abs(low[1,$&last] - low[0,$&before])*late)*last
let edges_high = mean(abs(high[1,$&last] - high[0,$&before])*late)*last
let transitions = edges_low
if edges_high > edges_low
  let transitions = edges_high
end
let glitches = floor(transitions - 1.5)

* BIT itself, behind the threshold inverters and the SR latch: 0, 1, 1, 0 as well
let bit_low = v(bit) gt 0.6*half
let bit_high = v(bit) gt 1.4*half
let bit_edges = mean(abs(bit_low[1,$&last] - bit_low[0,$&before])*late)*last
let bit_edges_high = mean(abs(bit_high[1,$&last] - bit_high[0,$&before])*late)*last
if bit_edges_high > bit_edges
  let bit_edges = bit_edges_high
end
let bit_glitches = floor(bit_edges - 1.5)
* highest level that both latch outputs reach together, against the trip point of the threshold inverters
let lower = v(outp)*(v(outp) lt v(outn)) + v(outn)*(v(outp) ge v(outn))
let common = vecmax(lower)
echo "latch_common_v = $&common"
echo "decision_ns = $&worst"
echo "dout_glitches = $&glitches"
echo "bit_glitches = $&bit_glitches"
.endc
.end
