* armed: hold against IN over 10 ms with reset open, then a 50 mV pulse

.include benches/include/fixture.spice

* reset opens at 2 us; the pulse starts 10 ms later
.param t_open = 2u
.param t_pulse = {t_open + 10m}
.csparam open = {t_open}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm: awake, reset released at 2 us
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open + 1n} 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + 0.05 * shaped(time, t_pulse, 1u)
rin in_src in 2k

* time point on the input peak
vmark mark 0 pwl(0 0 {t_pulse + 1u} 0 {t_pulse + 1.001u} 1)
rmark mark 0 1meg

* MACRO AND LOAD
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(xdut.hold)
tran 10n 10.007m 0 1u

* armed level, hold minus IN after reset opens
foreach delay 1m 3m 10m
  let at = open + $delay
  meas tran hold_at find v(xdut.hold) at=$&at
  meas tran in_at find v(in) at=$&at
  let offset_mv = (hold_at - in_at) * 1000
  echo "armed hold minus IN at $delay (mV): $&offset_mv"
end

* 50 mV pulse 10 ms after reset opens
meas tran peak max v(in) from=10.002m to=10.007m
meas tran held find v(xdut.hold) at=10.0065m
let error_mv = abs(held - peak) * 1000
echo "late 50 mV pulse error at 10 ms (mV): $&error_mv"
.endc

.end
