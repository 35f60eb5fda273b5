JACMOD decision_logic select sequencing, HOLD and UNIT through all four combinations

* Ideal phases at a 200 ns clock with the edge order of phase_gen (P1, P1D
* 3.5 ns later, P2 2.5 ns after P1D falls, P2D 3.5 ns after P2). The PWL
* periods start in the quiet gap before P1, so every edge keeps its corners
* as breakpoints.
.param tclk=200n t0=2n
vdd vdd_src 0 {vdd}
rdd vdd_src vdda 1
vss vssa 0 0

vp1 p1_src 0 pwl(0 0 {t0} 0 {t0+0.3n} {vdd} {t0+95n} {vdd} {t0+95.3n} 0 {tclk} 0 r=0)
vp1d p1d_src 0 pwl(0 0 {t0+3.5n} 0 {t0+3.8n} {vdd} {t0+98.2n} {vdd} {t0+98.5n} 0 {tclk} 0 r=0)
vp2 p2_src 0 pwl(0 0 {t0+101n} 0 {t0+101.3n} {vdd} {t0+193.5n} {vdd} {t0+193.8n} 0 {tclk} 0 r=0)
vp2d p2d_src 0 pwl(0 0 {t0+104.5n} 0 {t0+104.8n} {vdd} {t0+197n} {vdd} {t0+197.3n} 0 {tclk} 0 r=0)
rp1 p1_src p1 50
rp1d p1d_src p1d 50
rp2 p2_src p2 50
rp2d p2d_src p2d 50

* comparator outputs: both rise to 0.39 V out of reset, then OUTN wins in
* even clocks and OUTP in odd ones, so BIT runs 0, 1, 0, 1
.param vcommon=0.39
voutn outn 0 pwl(0 0 {t0+1n} 0 {t0+3n} {vcommon} {t0+5n} {vcommon} {t0+5.5n} {vdd}
+ {t0+95n} {vdd} {t0+95.5n} 0 {t0+tclk+1n} 0 {t0+tclk+3n} {vcommon} {t0+tclk+5n} {vcommon}
+ {t0+tclk+5.5n} 0 {2*tclk} 0 r=0)
voutp outp 0 pwl(0 0 {t0+1n} 0 {t0+3n} {vcommon} {t0+5n} {vcommon} {t0+5.5n} 0
+ {t0+tclk+1n} 0 {t0+tclk+3n} {vcommon} {t0+tclk+5n} {vcommon} {t0+tclk+5.5n} {vdd}
+ {t0+tclk+95n} {vdd} {t0+tclk+95.5n} 0 {2*tclk} 0 r=0)

* HOLD and UNIT: (0, 0) for clocks 1 and 2, (1, 0) for 3 and 4, (1, 1) for
* 5 and 6, (0, 1) for 7 and 8, each changed in the middle of P2 before its
* first clock and pulsed to the other level for 5 ns in the middle of every P1
vhold hold_src 0 pwl(
+ 0n 0 47n 0 47.3n {vdd} 52n {vdd} 52.3n 0 247n 0
+ 247.3n {vdd} 252n {vdd} 252.3n 0 447n 0 447.3n {vdd} 452n {vdd}
+ 452.3n 0 552n 0 552.3n {vdd} 647n {vdd} 647.3n 0 652n 0
+ 652.3n {vdd} 847n {vdd} 847.3n 0 852n 0 852.3n {vdd} 1047n {vdd}
+ 1047.3n 0 1052n 0 1052.3n {vdd} 1247n {vdd} 1247.3n 0 1252n 0
+ 1252.3n {vdd} 1352n {vdd} 1352.3n 0 1447n 0 1447.3n {vdd} 1452n {vdd}
+ 1452.3n 0 1647n 0 1647.3n {vdd} 1652n {vdd} 1652.3n 0
+ )
vunit unit_src 0 pwl(
+ 0n 0 47n 0 47.3n {vdd} 52n {vdd} 52.3n 0 247n 0
+ 247.3n {vdd} 252n {vdd} 252.3n 0 447n 0 447.3n {vdd} 452n {vdd}
+ 452.3n 0 647n 0 647.3n {vdd} 652n {vdd} 652.3n 0 847n 0
+ 847.3n {vdd} 852n {vdd} 852.3n 0 952n 0 952.3n {vdd} 1047n {vdd}
+ 1047.3n 0 1052n 0 1052.3n {vdd} 1247n {vdd} 1247.3n 0 1252n 0
+ 1252.3n {vdd} 1447n {vdd} 1447.3n 0 1452n 0 1452.3n {vdd} 1647n {vdd}
+ 1647.3n 0 1652n 0 1652.3n {vdd}
+ )
rhold hold_src hold 50
runit unit_src unit 50

xlogic vdda vssa outp outn p1 p2 p1d p2d hold unit bit dout
+ sin sinb scm scmb dp dpb dn dnb sin0 sin0b scm0 scm0b sp0 sp0b sn0 sn0b decision_logic

* switch gates of the sampling and DAC units, 30 fF a gate
csin sin 0 180f
csinb sinb 0 180f
cscm scm 0 180f
cscmb scmb 0 180f
cdp dp 0 480f
cdpb dpb 0 480f
cdn dn 0 480f
cdnb dnb 0 480f
csin0 sin0 0 120f
csin0b sin0b 0 120f
cscm0 scm0 0 120f
cscm0b scm0b 0 120f
csp0 sp0 0 120f
csp0b sp0b 0 120f
csn0 sn0 0 120f
csn0b sn0b 0 120f
cdout dout 0 1p

.option reltol=1e-4

.control
save v(vdd_src) v(bit) v(dout) v(sin) v(sinb) v(scm) v(scmb) v(sin0) v(sin0b) v(scm0) v(scm0b)
+ v(sp0) v(sp0b) v(dp) v(dpb) v(dn) v(dnb) v(sn0) v(sn0b)
tran 0.1n 1.8u
if time[length(time) - 1] < 1.7999u
  echo "decision_logic: the transient stopped early"
  quit 1
end

let half = v(vdd_src)[0] / 2
let t0 = 2n
let tclk = 200n
compose hold_seq values 0 0 0 1 1 1 1 0 0
compose unit_seq values 0 0 0 0 0 1 1 1 1
compose bit_seq values 0 1 0 1 0 1 0 1 0
let errors = 0
let checks = 0

* no select of the P1D phase high together with one of the P2D phase
let early = (v(sin) gt half) or (v(scm) gt half) or (v(sin0) gt half) or (v(scm0) gt half)
let late = (v(dp) gt half) or (v(dn) gt half) or (v(sn0) gt half)
let overlap = early and late
if vecmax(overlap) > 0
  echo "decision_logic: a P1D select overlaps a P2D select"
  let errors = errors + 1
end

* every select and its complement at fixed points of each clock: before P1D,
* in P1D (one point inside the HOLD and UNIT pulse), between the phases, in P2D
compose offsets values 2.5n 20n 47.5n 80n 97.5n 102.5n 130n 160n 196n
compose phases values 0 1 1 1 1 0 2 2 2
let k = 0
while k < 9
  let h = hold_seq[k]
  let u = unit_seq[k]
  let b = bit_seq[k]
  let j = 0
  while j < 9
    let ts = t0 + k * tclk + offsets[j]
    let phase = phases[j]
    let e_sin = 0
    let e_scm = 0
    let e_sin0 = 0
    let e_scm0 = 0
    let e_sp0 = 0
    let e_sn0 = 0
    let e_dp = 0
    let e_dn = 0
    if phase = 1
      let e_sin = 1 - h
      let e_scm = h
      let e_sin0 = (1 - h) * (1 - u)
      let e_scm0 = h * (1 - u)
      let e_sp0 = u
    end
    if phase = 2
      let e_dp = b
      let e_dn = 1 - b
      let e_sp0 = b
      let e_sn0 = 1 - b
    end
    let e_sinb = 1 - e_sin
    let e_scmb = 1 - e_scm
    let e_sin0b = 1 - e_sin0
    let e_scm0b = 1 - e_scm0
    let e_sp0b = 1 - e_sp0
    let e_sn0b = 1 - e_sn0
    let e_dpb = 1 - e_dp
    let e_dnb = 1 - e_dn

    * the HOLD and UNIT latches are first written in the P2 of clock 0
    if (k > 0) or (phase <> 1)
      foreach select sin sinb scm scmb sin0 sin0b scm0 scm0b sp0 sp0b sn0 sn0b dp dpb dn dnb
        meas tran level find v($select) at=$&ts
        if (level gt half) <> e_$select
          echo "decision_logic: $select wrong in clock $&k at offset $&j"
          let errors = errors + 1
        end
        let checks = checks + 1
      end
    end
    let j = j + 1
  end

  * BIT in the middle of P1, DOUT before and after P1 falls
  let tp1 = t0 + k * tclk + 47.5n
  let tp2 = t0 + k * tclk + 130n
  meas tran bit_p1 find v(bit) at=$&tp1
  meas tran dout_p2 find v(dout) at=$&tp2
  if ((bit_p1 gt half) <> b) or ((dout_p2 gt half) <> b)
    echo "decision_logic: BIT or DOUT wrong in clock $&k"
    let errors = errors + 1
  end
  if k > 0
    let b_last = bit_seq[k - 1]
    meas tran dout_p1 find v(dout) at=$&tp1
    if (dout_p1 gt half) <> b_last
      echo "decision_logic: DOUT changed before P1 fell in clock $&k"
      let errors = errors + 1
    end
  end
  let checks = checks + 3
  let k = k + 1
end

echo "decision_logic: $&checks checks"
let select_errors = errors
print select_errors
.endc
.end
