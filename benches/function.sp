* function: whole macro with its sequencer, three captures at 1 us peaking

.include benches/include/fixture.spice
.include cells/peakhold.spice
.include build/rtl/sequencer.spice

* Newton iterations stalled on some clock edges (timestep too small on clk) with the default
* 1 pA device current tolerance, and the operating point failed at ss and -40 C. These two decks
* loosen the current tolerance to 100 pA, skip the plain operating-point iteration and add 10 TOhm
* from every node to ground (0.2 pA on hold). A looser 1 uA tolerance ran through but let the
* sequencer reach READY two cycles early, so it is not used.
.option method=gear abstol=1e-10 noopiter rshunt=1e13

.param tclk = 50n
.param twake = 0.3u
* READY rises near 2.43, 5.83 and 9.23 us; each pulse starts 0.17 us later
.param tp1 = 2.6u tp2 = 6.0u tp3 = 9.4u
* CLEAR requests, 1.1 us after each peak
.param tc1 = 4.7u tc2 = 8.1u
.param amp1 = 0.05 amp2 = 0.5 amp3 = 1.0
.param tpk = 1u

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* LOGIC INPUTS, 1 ns edges through 200 Ohm
vclk clk_src 0 pulse(0 {vddl} 25n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 200
vrstn rstn_src 0 pwl(0 0 200n 0 201n {vddl})
rrstn rstn_src rst_n 200
vwake wake_src 0 pwl(0 0 {twake} 0 {twake + 1n} {vddl})
rwake wake_src wake 200
vclear clear_src 0 pwl(0 0 {tc1} 0 {tc1 + 1n} {vddl} {tc1 + 500n} {vddl} {tc1 + 501n} 0
+ {tc2} 0 {tc2 + 1n} {vddl} {tc2 + 500n} {vddl} {tc2 + 501n} 0)
rclear clear_src clear 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + amp1 * shaped(time, tp1, tpk) + amp2 * shaped(time, tp2, tpk) + amp3 * shaped(time, tp3, tpk)
rin in_src in 2k

* MACRO AND LOADS
xdut vdda vddl 0 ibias vbase in out clk rst_n wake clear ready peakhold
xadc out 0 adc_load
cready ready 0 5f

.control
set num_threads=1
save v(vdda) v(in) v(out) v(ready) v(xdut.xanalog.hold) v(xdut.xanalog.xcore.x) v(xdut.xanalog.xcore.xota.nl) i(vdda) i(vibias)
tran 2n 11.5u 0 2n

* capture 1: 50 mV
meas tran peak1 max v(in) from=3.1u to=4.6u
meas tran held1 find v(xdut.xanalog.hold) at=4.6u
meas tran loadend1 find v(xdut.xanalog.xcore.xota.nl) at=3.6u
meas tran xend1 find v(xdut.xanalog.xcore.x) at=3.6u
* capture 2: 500 mV
meas tran peak2 max v(in) from=6.5u to=8.0u
meas tran held2 find v(xdut.xanalog.hold) at=8.0u
meas tran loadend2 find v(xdut.xanalog.xcore.xota.nl) at=7.0u
meas tran xend2 find v(xdut.xanalog.xcore.x) at=7.0u
* capture 3: 1 V
meas tran peak3 max v(in) from=9.9u to=11.4u
meas tran held3 find v(xdut.xanalog.hold) at=11.4u
meas tran loadend3 find v(xdut.xanalog.xcore.xota.nl) at=10.4u
meas tran xend3 find v(xdut.xanalog.xcore.x) at=10.4u

* supply and bias input, from the first READY to the end
meas tran idda avg i(vdda) from=2.43u to=11.5u
meas tran vsupply avg v(vdda) from=2.43u to=11.5u
meas tran ibias_avg avg i(vibias) from=2.43u to=11.5u

let error1 = abs(held1 - peak1) * 1000
let error2 = abs(held2 - peak2) * 1000
let error3 = abs(held3 - peak3) * 1000
let power = (-idda * vsupply + ibias_avg * 3.3) * 1e6
echo "capture_error_mv = $&error1"
echo "capture_error_mv = $&error2"
echo "capture_error_mv = $&error3"
echo "active_power_uw = $&power"
echo "x node at the end of charging (V): $&xend1 $&xend2 $&xend3"
echo "load diode node at the end of charging (V): $&loadend1 $&loadend2 $&loadend3"
wrdata function_waves.txt v(in) v(xdut.xanalog.hold) v(out) v(ready)
.endc

.end
