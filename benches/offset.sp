* offset: held OUT minus the input peak of a 500 mV pulse, 1 us peaking

.include benches/include/fixture.spice

.param trelease = 1.1u
.param tpulse = 1.6u
.param tpk = 1u
.param amp = 0.5
.param tend = 3.6u
.csparam run_end = {tend}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* CONTROLS, 1 ns edges through 200 Ohm
* The macro starts awake with reset closed. Asleep, the unbiased loop leaves x, nl and tail without
* a defined level, and at the slow corner the operating point then failed.
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {trelease} {vddl} {trelease + 1n} 0)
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
save v(in) v(out)
tran 5n $&run_end 0 5n

* The pulse is the only maximum of the run, and the held value is read at its last point.
let peak = vecmax(v(in))
let held = v(out)[length(v(out)) - 1]
let tlast = time[length(time) - 1]

if (tlast >= run_end * 0.999) & (peak > 1.7) & (held > 0.2)
  let offset = (held - peak) * 1000
  echo "offset_mv = $&offset"
else
  echo "offset: no capture (peak $&peak V, held $&held V)"
end
.endc

.end
