* comparator_offset: input offset of one mismatch sample, by binary search over single decisions

.param vin=0 rsrc=5k vcm=0.6

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdda 1
Vss vssa 0 0
Ibn vdda ibn 5u

* reset released at 20 ns, 1 ns edge through 50 ohm
Vrst rst_src 0 PULSE({vdd} 0 20n 1n 1n 1u 2u)
Rrst rst_src rst 50

Vdiff dif 0 {vin}
Bp inp_src 0 V={vcm}+v(dif)/2
Bn inn_src 0 V={vcm}-v(dif)/2
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

Xcmp vdda vssa inp inn rst outp outn ibn comparator

* gates of the threshold inverters in decision_logic; the logic itself stays out, since its operating point would take 1.3 s a step
Cloadp outp 0 5f
Cloadn outn 0 5f

.option method=gear reltol=1e-4
.save v(outp) v(outn)

.control
* each step is one decision from a fresh operating point; the trip point lies between low and high
let low = -0.04
let high = 0.04
let step = 0
while step < 12
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 0.5n 60n
  let last = length(v(outp)) - 1
  let decided = v(outp)[last] - v(outn)[last]
  if abs(decided) < 0.3
    echo "undecided at $&middle V"
    let step = 100
  end
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
* an undecided step or a trip point at the end of the search range gives no figure
let offset = 1000*(low + high)/2
if step > 50 | abs(offset) > 39
  echo "comparator_offset: no trip point inside +/-40 mV"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
