* STATIC TRANSFER
* Loop closed at DC with a charging current drawn from hold, at two input levels and two currents.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* controls at 3.3 V levels: awake, reset open
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 1.5
rin in_src in 2k
icharge hold 0 0.1u

xcore vdda 0 ibias vbase in hold hold out sleep sleepb rst core
xadc out 0 adc_load

.control
set num_threads=1
foreach level 1.5 2.1
  foreach current 1e-7 1e-6
    alter vin dc = $level
    alter icharge dc = $current
    op
    let error = v(in) - v(hold)
    echo "static $level $current $&error"
  end
end
.endc
