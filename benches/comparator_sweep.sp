* comparator_sweep: decision time against the latch current and against the input difference

.param ibn=5u vin=1m rsrc=5k vcm=0.6

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdda 1
Vss vssa 0 0
Vsupply vdda vdda_cmp 0
Ibn vdda ibn {ibn}

Vrst rst_src 0 PULSE({vdd} 0 20n 1n 1n 1u 2u)
Rrst rst_src rst 50

Vdiff dif 0 {vin}
Bp inp_src 0 V={vcm}+v(dif)/2
Bn inn_src 0 V={vcm}-v(dif)/2
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}

Xcmp vdda_cmp vssa inp inn rst outp outn ibn comparator

* gates of the threshold inverters in decision_logic
Cloadp outp 0 5f
Cloadn outn 0 5f

.option method=gear reltol=1e-4
.save v(vdda) v(rst) v(outp) v(outn) i(Vsupply)

.control
* Decision time here is the comparator's own: reset falling through VDDA/2 to the winning latch output
* crossing VDDA/2. The latch current Idc is taken from the supply current while the reset is held.
* A failed meas keeps its old value, so every event is preset to -1 and checked before a figure is printed.

* latch current, IBN in nA, at 1 mV
foreach na 1250 2500 5000 10000 20000
  let current = $na*1e-9
  alterparam ibn = $&current
  alterparam vin = 1e-3
  reset
  tran 0.05n 150n
  if time[length(time) - 1] < 149.9n
    echo "comparator_sweep: the transient stopped early at IBN $na nA"
    quit 1
  end
  let half = v(vdda)[0]/2
  let trst = -1
  let tout = -1
  meas tran trst when v(rst)=$&half fall=1
  meas tran tout when v(outp)=$&half rise=1 td=$&trst
  if trst <= 0 | tout <= trst
    echo "comparator_sweep: no reset edge or no OUTP decision at IBN $na nA"
    quit 1
  end
  meas tran supply find i(Vsupply) at=15n
  let decision = 1e9*(tout - trst)
  let idc = 1e6*(supply - current)/2
  echo "decision_ns_ibn$na = $&decision"
  echo "idc_ua_ibn$na = $&idc"
end

* input difference in uV, at the 5 uA bias
foreach uv 100 1000 10000 100000
  let difference = $uv*1e-6
  alterparam ibn = 5e-6
  alterparam vin = $&difference
  reset
  tran 0.05n 150n
  if time[length(time) - 1] < 149.9n
    echo "comparator_sweep: the transient stopped early at $uv uV"
    quit 1
  end
  let half = v(vdda)[0]/2
  let trst = -1
  let tout = -1
  meas tran trst when v(rst)=$&half fall=1
  meas tran tout when v(outp)=$&half rise=1 td=$&trst
  if trst <= 0 | tout <= trst
    echo "comparator_sweep: no reset edge or no OUTP decision at $uv uV"
    quit 1
  end
  let decision = 1e9*(tout - trst)
  echo "decision_ns_vin$uv = $&decision"
end

* latch node capacitance from the first rise (Idc/C), the level both outputs reach together,
* and the supply current held in reset and after the decision, at 5 uA and 1 mV
alterparam vin = 1e-3
reset
tran 0.05n 150n
if time[length(time) - 1] < 149.9n
  echo "comparator_sweep: the transient stopped early at 5 uA and 1 mV"
  quit 1
end
let half = v(vdda)[0]/2
let trst = -1
let ta = -1
let tb = -1
meas tran trst when v(rst)=$&half fall=1
meas tran ta when v(outp)=0.1 rise=1 td=$&trst
meas tran tb when v(outp)=0.2 rise=1 td=$&trst
if trst <= 0 | ta <= trst | tb <= ta
  echo "comparator_sweep: OUTP does not rise through 0.1 V and 0.2 V at 5 uA and 1 mV"
  quit 1
end
meas tran held find i(Vsupply) at=15n
meas tran decided find i(Vsupply) at=140n
let idc = (held - 5e-6)/2
let cap = 1e15*idc*(tb - ta)/0.1
let lower = v(outp)*(v(outp) lt v(outn)) + v(outn)*(v(outp) ge v(outn))
let common = vecmax(lower)
let held_ua = 1e6*held
let decided_ua = 1e6*decided
echo "cap_ff = $&cap"
echo "latch_common_v = $&common"
echo "supply_reset_ua = $&held_ua"
echo "supply_decided_ua = $&decided_ua"
.endc
.end
