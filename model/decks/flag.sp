* FLAG THRESHOLD
* The operating point of the gain deck, with the charging current swept down from well above the
* flag's threshold, so the restoring stage falls on its falling trip as it does at a turn-over.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.8
rin in_src in 2k

lbreak hold fb 1e9
icharge hold 0 150n

xcore vdda 0 ibias vbase in fb hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

.csparam half = {vdd / 2}

.control
set num_threads=1
dc icharge 150n 0 -0.5n
meas dc threshold when v(flag) = $&half fall=1
echo "flag threshold $&threshold"
.endc
