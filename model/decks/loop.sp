* LOOP GAIN
* Loop broken at the OTA feedback input, as in the loop bench, at a charging current of 0.1 uA.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.8
rin in_src in 2k

* the inductor closes the loop at DC only
lbreak hold fb 1e9
cinject inject fb 1
vinject inject 0 dc 0 ac 1
icharge hold 0 0.1u

xcore vdda 0 ibias vbase in fb hold out sleep sleepb rst core
xadc out 0 adc_load

.control
set num_threads=1
ac dec 40 1k 1g
let gain = -v(hold) / v(fb)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac f_cross when gain_db = 0 fall = 1
meas ac phase_cross find phase_deg at = f_cross
let margin = 180 + phase_cross
echo "loop $&f_cross $&margin"
.endc
