* STATIC TRANSFER
* Loop closed at DC with the charging current of the gain deck drawn from hold, at three input
* levels over the held range.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* controls at 3.3 V levels: awake, reset open
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.5
rin in_src in 2k
icharge hold 0 {charging}

xcore vdda 0 ibias vbase in hold hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

.control
set num_threads=1
foreach level 1.5 1.8 2.1
  alter vin dc = $level
  op
  let error = v(in) - v(hold)
  echo "static $level $&error"
end
.endc
