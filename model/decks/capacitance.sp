* HOLD CAPACITANCE
* With IN at the baseline and the loop closed, 1 uA into hold lifts it past IN, so the rectifier
* is off and the pair wholly steered to fb, as while a capture is held. The time from 1.5 V to
* 2.3 V gives the capacitance at hold over its held range, devices and wiring included, with IN
* held still through its source. One array unit on its own gives the drawn array's share. The
* unit's size comes from fit.py as unit_w and unit_l.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.3
rin in_src in 2k
iramp 0 hold pwl(0 0 1u 0 1.001u 1u)

xcore vdda 0 ibias vbase in hold hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

* ARRAY UNIT
vunit unit 0 pwl(0 1.5 1u 1.5 2u 2.3 4u 2.3)
xunit unit 0 cap_cmim w={unit_w} l={unit_l}

.control
set num_threads=1
save v(hold) i(vunit)
tran 1n 4u 0 5n
meas tran t_low when v(hold) = 1.5 rise=1
meas tran t_high when v(hold) = 2.3 rise=1
meas tran unit_current avg i(vunit) from=1.1u to=1.9u
let chold = 1u * (t_high - t_low) / 0.8
let cunit = -unit_current / 0.8e6
echo "capacitance $&chold $&cunit"
.endc
