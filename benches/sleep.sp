* sleep: supply and IBIAS current in power-down after a held capture

.include benches/include/fixture.spice

.param twake = 0.1u
.param trelease = 1.1u
.param tpulse = 1.6u
.param tpk = 1u
.param amp = 1.0
.param tsleep = 5u
.csparam entry = {tsleep}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* CONTROLS, 1 ns edges through 200 Ohm
* Sleep and reset rise together at entry, as the sequencer drives them when WAKE falls.
vsleep sleep_src 0 pwl(0 {vddl} {twake} {vddl} {twake + 1n} 0 {tsleep} 0 {tsleep + 1n} {vddl})
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {trelease} {vddl} {trelease + 1n} 0 {tsleep} 0 {tsleep + 1n} {vddl})
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + amp * shaped(time, tpulse, tpk)
rin in_src in 2k

* MACRO AND ADC
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save i(vdda) i(vibias) v(out)
tran 5n 75u 0 50n

* current drawn from VDDA plus the current into IBIAS
let isupply = -i(vdda) + i(vibias)
let tlast = time[length(time) - 1]
meas tran held find v(out) at=$&entry

* datasheet curve, average in windows after entry
compose edges values 0 1 2 5 10 20 50
let k = 0
while k < 6
  let from = entry + edges[k] * 1e-6
  let to = entry + edges[k + 1] * 1e-6
  meas tran window$&k avg isupply from=$&from to=$&to
  let window_na = window$&k * 1e9
  let low = edges[k]
  let high = edges[k + 1]
  echo "sleep current from $&low to $&high us after entry: $&window_na nA"
  let k = k + 1
end

let from = entry + 50e-6
let to = entry + 70e-6
meas tran isleep avg isupply from=$&from to=$&to

* A window past the end of the run reads 0 instead of failing, so check the run length first.
if (tlast >= to) & (held > 0.2)
  let supply = isleep * 1e9
  echo "supply_na = $&supply"
else
  echo "sleep: run too short or no held value before entry (ends $&tlast s, out $&held V)"
end
.endc

.end
