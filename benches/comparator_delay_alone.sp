* comparator_delay_alone: decision time at +/-1 mV of the comparator with its threshold inverters and BIT latch

.param tclk=1.953125u t0=100n
.param rsrc=5k vcm=0.6 vbig=0.8 vsmall=1m

* supplies and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdda 1
Vss vssa 0 0
Ibn vdda ibn 5u

* reset is P1B, 1 ns edges through 50 ohm
Vrst rst_src 0 PULSE({vdd} 0 {t0} 1n 1n 948n {tclk})
Rrst rst_src rst 50

* input: -0.8 V, +1 mV, +0.8 V, -1 mV, one value a clock, changed in the middle of P2,
* so each 1 mV decision follows the largest overdrive of the other sign
.param tc1={t0+tclk-500n} tc2={t0+2*tclk-500n} tc3={t0+3*tclk-500n}
Vdiff dif 0 PWL(0 {-vbig} {tc1} {-vbig} {tc1+1n} {vsmall} {tc2} {vsmall} {tc2+1n} {vbig} {tc3} {vbig} {tc3+1n} {-vsmall})
Bp inp_src 0 V={vcm}+v(dif)/2
Bn inn_src 0 V={vcm}-v(dif)/2
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

Xcmp vdda vssa inp inn rst outp outn ibn comparator

* threshold inverters and the NAND latch that makes BIT, the first stage of decision_logic device for device
XMPTHP setb outp vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNTHP setb outp vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPTHN rstb outn vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNTHN rstb outn vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNSET1 bit bitb set_1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNSET2 set_1 setb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPSET1 bit bitb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPSET2 bit setb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNRST1 bitb bit rst_1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNRST2 rst_1 rstb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPRST1 bitb bit vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPRST2 bitb rstb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* diffusion of the master latch's pass gate on BIT
Cbit bit 0 2f

* the NAND latch has no preferred state at the operating point
.ic v(bit)=0 v(bitb)={vdd}

.option reltol=1e-4
.tran 2n {t0+4*tclk}
.save v(vdda) v(rst) v(bit) v(outp) v(outn)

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
  echo "comparator_delay_alone: a reset edge or a BIT edge was not found"
  quit 1
end

* BIT must read 0, 1, 1, 0 in the middle of each P2, or no figure is printed
let k = 0
while k < 4
  let tsample = 100e-9 + k*1.953125e-6 + 1.4e-6
  meas tran bit_at find v(bit) at=$&tsample
  let want = 0
  if k = 1 | k = 2
    let want = 2*half
  end
  if abs(bit_at - want) > 0.4*half
    echo "comparator_delay_alone: BIT is not 0, 1, 1, 0 in clock $&k"
    quit 1
  end
  let k = k + 1
end

let worst = dup
if ddown > dup
  let worst = ddown
end
echo "decision_up_ns = $&dup"
echo "decision_down_ns = $&ddown"
echo "decision_ns = $&worst"
.endc
.end
