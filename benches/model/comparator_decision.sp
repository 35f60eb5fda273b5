* comparator_decision: decision time of the comparator alone at 1 mV and 10 mV

.param vin=1m rsrc=5k vcm=0.6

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

* gates of the threshold inverters in decision_logic
Cloadp outp 0 5f
Cloadn outn 0 5f

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(rst) v(vdda)

.control
* one decision from a fresh operating point for each input; the time runs
* from RST at half supply to the outputs VDDA/2 apart
let level = vector(2)
let level[0] = 1m
let level[1] = 10m
let taken = vector(2)
let k = 0
while k < 2
  let vk = level[$&k]
  alterparam vin = $&vk
  reset
  tran 0.05n 60n
  let half = v(vdda)[0]/2
  let split = v(outp) - v(outn)
  let trst = -1
  let tsplit = -1
  meas tran trst when v(rst)=$&half fall=1
  meas tran tsplit when split=$&half rise=1
  if trst < 0 | tsplit < trst
    echo "comparator_decision: no decision at $&vk V"
    quit 1
  end
  let taken[$&k] = 1e9*(tsplit - trst)
  let k = k + 1
end
let d1 = taken[0]
let d10 = taken[1]
echo "decision_1mv_ns = $&d1"
echo "decision_10mv_ns = $&d10"
.endc
.end
