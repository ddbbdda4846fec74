* NOISE AT HOLD
* The core tracks a 1.8 V input with the model fit's charging current, as near the peak of a pulse.
* The source resistor is noiseless, so the figure is the macro's own. Run with the sparse solver.

vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
vrst rst 0 0

vin in_src 0 dc 1.8 ac 1
rin in_src in 2k noisy=0
icharge hold 0 {charging}

xcore vdda 0 ibias vbase in hold hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

.control
set num_threads=1
noise v(hold) vin dec 20 1e4 1e9
setplot noise2
let total = onoise_total
echo "onoise_hold $&total"
.endc
