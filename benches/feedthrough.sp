* feedthrough: held level moved by the input falling after a 1 V capture and by a 500 mV pulse under it

.include benches/include/fixture.spice

* Reset opens at 2 us and stays open. The 500 mV pulse starts 4 us after the 1 V peak, where
* the first pulse is below 1e-4 of its height.
.param t_large = 3u t_small = 8u tpk = 1u
.param pk_large = {t_large + tpk} pk_small = {t_small + tpk}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm, 1 ns edges: awake, reset released at 2 us
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} 2u {vddl} 2.001u 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + 1.0 * shaped(time, t_large, tpk) + 0.5 * shaped(time, t_small, tpk)
rin in_src in 2k

* time points on the peaks and on every measured instant
vmark mark 0 pwl(0 0 {t_large} 0 {t_large + 1n} 1 {pk_large} 1 {pk_large + 1n} 0
+ {pk_large + 0.1u} 0 {pk_large + 0.1u + 1n} 1 {pk_large + 0.5u} 1 {pk_large + 0.5u + 1n} 0
+ {pk_large + 2.5u} 0 {pk_large + 2.5u + 1n} 1 {t_small} 1 {t_small + 1n} 0
+ {pk_small} 0 {pk_small + 1n} 1 {pk_small + 2.5u} 1 {pk_small + 2.5u + 1n} 0)
rmark mark 0 1meg

* MACRO AND LOAD
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(out) v(xdut.hold)
tran 2n 12u 0 10n

* levels before the 1 V pulse, for the follower's gain
meas tran hold_base find v(xdut.hold) at=3u
meas tran out_base find v(out) at=3u

* 1 V pulse: steering, then the fall of IN
meas tran hold_early find v(xdut.hold) at=4.1u
meas tran hold_late find v(xdut.hold) at=4.5u
meas tran out_late find v(out) at=4.5u
meas tran hold_end find v(xdut.hold) at=6.5u
meas tran out_end find v(out) at=6.5u
meas tran in_end find v(in) at=6.5u

* 500 mV pulse under the held level
meas tran hold_before find v(xdut.hold) at=8u
meas tran out_before find v(out) at=8u
meas tran hold_after find v(xdut.hold) at=11.5u
meas tran out_after find v(out) at=11.5u
meas tran in_after find v(in) at=11.5u

let gain = (out_late - out_base) / (hold_late - hold_base)
let fall_hold = abs(hold_end - hold_late) * 1000
let fall_out = abs(out_end - out_late) / gain * 1000
let under_hold = abs(hold_after - hold_before) * 1000
let under_out = abs(out_after - out_before) / gain * 1000
let steering = (hold_late - hold_early) * 1000
let in_rest_large = (in_end - 1.3) / 1.0 * 100
let in_rest_small = (in_after - 1.3) / 0.5 * 100
echo "feedthrough_mv = $&fall_hold"
echo "feedthrough_mv = $&fall_out"
echo "feedthrough_mv = $&under_hold"
echo "feedthrough_mv = $&under_out"
echo "steering move 0.1 to 0.5 us after the 1 V peak (mV): $&steering"
echo "follower gain: $&gain"
echo "IN left at the end of each window, percent of its pulse: $&in_rest_large $&in_rest_small"
.endc

.end
