* function: whole macro with its sequencer, three captures at 1 us peaking

.include benches/include/fixture.spice
.include benches/include/clock.spice
.include cells/peakhold.spice
.include build/rtl/sequencer.spice

* READY rises near 2.24 us and again near 6.05 us after the CLEAR. The 500 mV pulse follows the
* 50 mV one in the same READY window, after the 50 mV capture has been read.
.param twake = 0.1u
.param tp1 = 2.35u tp2 = 3.6u tp3 = 6.15u
.param tclear = 4.9u
.param amp1 = 0.05 amp2 = 0.5 amp3 = 1.0
.param tpk = 1u

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* LOGIC INPUTS, 1 ns edges through 200 Ohm
vrstn rstn_src 0 pwl(0 0 50n 0 51n {vddl})
rrstn rstn_src rst_n 200
vwake wake_src 0 pwl(0 0 {twake} 0 {twake + 1n} {vddl})
rwake wake_src wake 200
vclear clear_src 0 pwl(0 0 {tclear} 0 {tclear + 1n} {vddl} {tclear + 500n} {vddl} {tclear + 501n} 0)
rclear clear_src clear 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + amp1 * shaped(time, tp1, tpk) + amp2 * shaped(time, tp2, tpk) + amp3 * shaped(time, tp3, tpk)
rin in_src in 2k

* time points on the input peaks, so the sampled maximum is the peak
vmark mark 0 pwl(0 0 {tp1 + tpk} 0 {tp1 + tpk + 1n} 1 {tp2 + tpk} 1 {tp2 + tpk + 1n} 0 {tp3 + tpk} 0 {tp3 + tpk + 1n} 1)
rmark mark 0 1meg

* MACRO AND LOADS
xdut vdda vddl 0 ibias vbase in out clk rst_n wake clear ready peakhold
xadc out 0 adc_load
cready ready 0 5f

.control
set num_threads=1
save v(vdda) v(in) v(out) v(ready) v(xdut.xanalog.hold) v(xdut.xanalog.xcore_x) v(xdut.xanalog.xcore_xota_nl) i(vdda) i(vibias)
tran 2n 7.5u 0 10n

* capture 1: 50 mV, read before the 500 mV pulse rises
meas tran peak1 max v(in) from=3.0u to=3.6u
meas tran held1 find v(xdut.xanalog.hold) at=3.6u
meas tran loadend1 find v(xdut.xanalog.xcore_xota_nl) at=3.3u
meas tran xend1 find v(xdut.xanalog.xcore_x) at=3.3u
* capture 2: 500 mV on the tail of the first
meas tran peak2 max v(in) from=4.2u to=4.88u
meas tran held2 find v(xdut.xanalog.hold) at=4.88u
meas tran loadend2 find v(xdut.xanalog.xcore_xota_nl) at=4.55u
meas tran xend2 find v(xdut.xanalog.xcore_x) at=4.55u
* capture 3: 1 V after the CLEAR
meas tran peak3 max v(in) from=6.8u to=7.43u
meas tran held3 find v(xdut.xanalog.hold) at=7.43u
meas tran loadend3 find v(xdut.xanalog.xcore_xota_nl) at=7.1u
meas tran xend3 find v(xdut.xanalog.xcore_x) at=7.1u
meas tran t_ready when v(ready) = 0.6 rise=1
meas tran t_ready2 when v(ready) = 0.6 rise=2

* supply and bias input, from the first READY to the end
meas tran idda avg i(vdda) from=t_ready to=7.5u
meas tran vsupply avg v(vdda) from=t_ready to=7.5u
meas tran ibias_avg avg i(vibias) from=t_ready to=7.5u

let error1 = abs(held1 - peak1) * 1000
let error2 = abs(held2 - peak2) * 1000
let error3 = abs(held3 - peak3) * 1000
let power = (-idda * vsupply + ibias_avg * 3.3) * 1e6
echo "capture_error_mv = $&error1"
echo "capture_error_mv = $&error2"
echo "capture_error_mv = $&error3"
echo "active_power_uw = $&power"
echo "READY edges (s): $&t_ready $&t_ready2"
echo "x node at the end of charging (V): $&xend1 $&xend2 $&xend3"
echo "load diode node at the end of charging (V): $&loadend1 $&loadend2 $&loadend3"
wrdata function_waves.txt v(in) v(xdut.xanalog.hold) v(out) v(ready)
.endc

.end
