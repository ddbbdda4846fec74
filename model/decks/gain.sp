* RECTIFIER GAIN AND POLE
* The operating point of the loop bench: IN at 1.8 V, the charging current drawn from hold and the
* loop closed at DC through the inductor. For AC, fb is driven and hold is shorted by 1 F, so the
* current into that short per volt on fb is the transconductance from the OTA input to the
* charging current.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.8
rin in_src in 2k

lbreak hold fb 1e9
cinject inject fb 1
vinject inject 0 dc 0 ac 1
icharge hold 0 {charging}
vshort hold shorted 0
cshort shorted 0 1

xcore vdda 0 ibias vbase in fb hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

.control
set num_threads=1
ac dec 40 10k 1g
let transfer = -i(vshort) / v(fb)
let gain_re = real(transfer)
let gain_im = imag(transfer)
set wr_singlescale
set wr_vecnames
wrdata gain_ac.txt gain_re gain_im
.endc
