* DROOP ON THE MODEL
* A 50 mV and a 1 V capture with reset released before each, OUT read over 80 us windows.

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3

vrst rst_src 0 pwl(0 {vddl} 1u {vddl} 1.001u 0 95u 0 95.001u {vddl} 96u {vddl} 96.001u 0)
rrst rst_src rst_in 200

bpulse in_src 0 v = 1.3 + 0.05 * shaped(time, 2u, 1u) + 1.0 * shaped(time, 100u, 1u)
rin in_src in 2k

xadc out 0 adc_load

* gmin alone would put a picoampere on hold
.option gmin=1e-15

.control
set num_threads=1
save v(out)
tran 10n 190u 0 50n
meas tran small_start find v(out) at=10u
meas tran small_end find v(out) at=90u
let rate_small = (small_end - small_start) / 80u
meas tran large_start find v(out) at=110u
meas tran large_end find v(out) at=190u
let rate_large = (large_end - large_start) / 80u
echo "droop $&rate_small $&rate_large"
.endc
