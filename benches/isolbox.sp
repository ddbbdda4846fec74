* isolbox: reverse current of the follower's isolbox at the lowest and highest level of OUT

* outer size of the isolbox as drawn in the follower
.param lbox = 13.76u
.param wbox = 26.1u

* The p-well sits on OUT and the n-well ring on VDDA, as in the follower.
vdda vdda 0 {vdd}
vlow low 0 dc 0.6 ac 1
vhigh high 0 dc 1.7 ac 1
xlow low vdda 0 isolbox l={lbox} w={wbox}
xhigh high vdda 0 isolbox l={lbox} w={wbox}

.control
set num_threads=1
op
* Nearly all of this current is ngspice's gmin (1 pS) across each of the model's six junction
* diodes. The model's own reverse current is about 0.2 pA at ff and 85 C, so the figure is an upper bound.
let low_na = abs(i(vlow)) * 1e9
let high_na = abs(i(vhigh)) * 1e9
echo "reverse_na = $&low_na"
echo "reverse_na = $&high_na"

* junction capacitance on OUT, for the record only
ac lin 1 1meg 1meg
let low_ff = abs(imag(i(vlow))) / (2 * pi * 1e6) * 1e15
let high_ff = abs(imag(i(vhigh))) / (2 * pi * 1e6) * 1e15
echo "p-well junction at 0.6 V and 1.7 V: $&low_ff fF, $&high_ff fF"
.endc

.end
