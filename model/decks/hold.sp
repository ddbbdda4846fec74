* HELD STATE
* hold steps from the baseline to a held level with IN at the baseline, as after a capture, and the
* current into the source over 10 us to 90 us after the step is the leakage that the droop sees.
* The bleed mirror's gate node is lifted by the step through the outputs' overlap and relaxes
* over milliseconds, so this reads about 1.5 times the DC leakage at fast and 85 C.
* OUT at the end gives the follower's transfer; the last point drives the rectifier to its limit.

.param start = 1.3 level = 1.35

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in 0 1.3
vhold hold 0 pwl(0 {start} 10u {start} 10.01u {level})

xcore vdda 0 ibias vbase in hold hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

* gmin alone would add a picoampere at hold
.option gmin=1e-15

.control
set num_threads=1
foreach step 1.35 2.3
  alterparam level = $step
  reset
  tran 100n 100u
  meas tran current avg i(vhold) from=20u to=100u
  meas tran follower find v(out) at=100u
  let leak = -current
  echo "held $step $&leak $&follower"
end

* full steer: 300 mV of error turns the whole tail current into the rectifier
alterparam start = 1.8
alterparam level = 1.8
reset
alter vin dc = 2.1
op
let limit = i(vhold)
echo "limit $&limit"
.endc
