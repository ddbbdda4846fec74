* droop: hold leakage while armed and after 50 mV and 1 V captures

.include benches/include/fixture.spice

* reset opens at 2 us; the first pulse comes 1 ms later
.param t_late = 1002u t_large = 1100u

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm: awake, reset released at 2 us and pulsed before the 1 V capture
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} 2u {vddl} 2.001u 0 1095u 0 1095.001u {vddl} 1096u {vddl} 1096.001u 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + 0.05 * shaped(time, t_late, 1u) + 1.0 * shaped(time, t_large, 1u)
rin in_src in 2k

* MACRO AND LOAD
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(out) v(xdut.hold)
tran 10n 1200u 0 50n

* late 50 mV capture, 1 ms after reset opens
meas tran peak_late max v(in) from=1002u to=1006u
meas tran held_late find v(xdut.hold) at=1006u
let late_error = abs(held_late - peak_late) * 1000
echo "late_pulse_error_mv = $&late_error"

* droop at OUT after each capture, 80 us windows
meas tran out_small_start find v(out) at=1010u
meas tran out_small_end find v(out) at=1090u
let rate_small = (out_small_end - out_small_start) / 80u
echo "rate_uv_per_us = $&rate_small"
meas tran out_large_start find v(out) at=1110u
meas tran out_large_end find v(out) at=1190u
let rate_large = (out_large_end - out_large_start) / 80u
echo "rate_uv_per_us = $&rate_large"

set wr_singlescale
set wr_vecnames
wrdata droop_waves.txt v(in) v(out)

* Armed drift at hold from a least-squares line over 200 us to 1000 us after reset opens.
* The slope is taken from the resampled vector because meas rounds to 7 digits.
linearize v(xdut.hold)
let first = 202u / 10n
let last = 1002u / 10n
let held = v(xdut.hold)[first, last]
let times = time[first, last]
let tm = mean(times)
let hm = mean(held)
let drift = mean((times - tm) * (held - hm)) / mean((times - tm) * (times - tm))
echo "armed_drift_uv_per_us = $&drift"
.endc

.end
