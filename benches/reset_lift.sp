* reset_lift: hold above VBASE with reset closed while IN stands 1 V above the baseline

.include benches/include/fixture.spice

.param amp = 1.0
.param t_rise = 2u t_top = 3u t_fall = 6u t_base = 7u

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm: awake, reset closed for the whole run
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 {vddl}
rrst rst_src rst_in 200

* INPUT through 2 kOhm: 1 us ramps up to 2.3 V and back to the baseline
vpulse in_src 0 pwl(0 1.3 {t_rise} 1.3 {t_top} {1.3 + amp} {t_fall} {1.3 + amp} {t_base} 1.3)
rin in_src in 2k

* MACRO AND LOAD
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(xdut.hold) i(vbase)
tran 2n 10u 0 10n

* Only the reset switch is tied to VBASE, so the current into the VBASE source is the rectifier's
* output current less the bleed (below 0.1 nA) once hold has settled.
meas tran hold_base find v(xdut.hold) at=1.9u
meas tran ibase find i(vbase) at=1.9u
meas tran hold_high find v(xdut.hold) at=5.9u
meas tran ihigh find i(vbase) at=5.9u
meas tran hold_after find v(xdut.hold) at=7.5u
meas tran hold_late find v(xdut.hold) at=9.9u
meas tran in_top find v(in) at=5.9u

let lift = (hold_high - 1.3) * 1000
let current = ihigh * 1e6
let rest_before = (hold_base - 1.3) * 1000
let rest_after = (hold_after - 1.3) * 1000
let rest_late = (hold_late - 1.3) * 1000
let rest_current = ibase * 1e9
echo "input during the lift: $&in_top V"
echo "reset_lift_mv = $&lift"
echo "reset_current_ua = $&current"

* IN back at the baseline: before the ramp, then 0.5 us and 2.9 us after it ends
echo "rest_lift_mv = $&rest_before"
echo "rest_lift_mv = $&rest_after"
echo "rest_lift_mv = $&rest_late"
echo "rest_current_na = $&rest_current"
.endc

.end
