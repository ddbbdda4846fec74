* function: whole macro with its sequencer, three captures at 1 us peaking

.include benches/include/fixture.spice
.include benches/include/clock.spice
.include cells/peakhold.spice
.include build/rtl/sequencer.spice

* READY rises near 2.23 us and again near 10.58 us after the CLEAR. Every capture is read 2.5 us
* after its input peak, when IN is back within 1 % of the pulse. The 500 mV pulse starts once the
* 50 mV capture has been read, in the same READY window.
.param twake = 0.1u
.param tpk = 1u tread = 2.5u
.param tp1 = 2.35u tp2 = 5.9u tp3 = 10.7u
* CLEAR at 9.46 us: with 9.45 us the typical run stopped at 9.575 us in a clock edge (PSP, design notes)
.param tclear = 9.46u
.param amp1 = 0.05 amp2 = 0.5 amp3 = 1.0
.param tr1 = {tp1 + tpk + tread} tr2 = {tp2 + tpk + tread} tr3 = {tp3 + tpk + tread}
.param tstop = {tr3 + 50n}
.csparam tr1 = {tr1} tr2 = {tr2} tr3 = {tr3} tstop = {tstop} tpk = {tpk}
.csparam tp1 = {tp1} tp2 = {tp2} tp3 = {tp3}
.csparam amp1 = {amp1} amp2 = {amp2} amp3 = {amp3}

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
xdut vdda vddl 0 ibias vbase in out clk rst_n wake clear ready peak peakhold
xadc out 0 adc_load
cready ready 0 5f
cpeak peak 0 5f

* STEP CAP
* The kit's PSP has no Newton limiting, so a long trial step across a clock edge can end the run
* with "timestep too small" (design notes). These caps are the ones with which the run goes through
* at each corner: 8 ns stopped at 3.0 V (slow), 6 ns does not.
.param step_cap = {vdd < 3.15 ? 6e-9 : 8e-9}
.csparam step_cap = {step_cap}

.control
set num_threads=1
save v(vdda) v(in) v(out) v(ready) v(peak) v(xdut.pf) v(xdut.xanalog.hold) v(xdut.xanalog.xcore_x) v(xdut.xanalog.xcore_xota_nl) i(vdda) i(vibias)
tran 2n $&tstop 0 $&step_cap

meas tran t_ready when v(ready) = 0.6 rise=1
meas tran t_ready2 when v(ready) = 0.6 rise=2

* follower reference: OUT with reset holding hold at VBASE, 50 ns before each READY
let tref1 = t_ready - 50n
let tref2 = t_ready2 - 50n
meas tran outref1 find v(out) at=$&tref1
meas tran holdref1 find v(xdut.xanalog.hold) at=$&tref1
meas tran outref2 find v(out) at=$&tref2
meas tran holdref2 find v(xdut.xanalog.hold) at=$&tref2

* capture 1: 50 mV, read before the 500 mV pulse starts
let tend1 = tp1 + tpk - 50n
meas tran peak1 max v(in) from=$&tp1 to=$&tr1
meas tran held1 find v(xdut.xanalog.hold) at=$&tr1
meas tran out1 find v(out) at=$&tr1
meas tran loadend1 find v(xdut.xanalog.xcore_xota_nl) at=$&tend1
meas tran xend1 find v(xdut.xanalog.xcore_x) at=$&tend1

* capture 2: 500 mV in the same READY window
let tend2 = tp2 + tpk - 50n
meas tran peak2 max v(in) from=$&tp2 to=$&tr2
meas tran held2 find v(xdut.xanalog.hold) at=$&tr2
meas tran out2 find v(out) at=$&tr2
meas tran loadend2 find v(xdut.xanalog.xcore_xota_nl) at=$&tend2
meas tran xend2 find v(xdut.xanalog.xcore_x) at=$&tend2

* capture 3: 1 V after the CLEAR
let tend3 = tp3 + tpk - 50n
meas tran peak3 max v(in) from=$&tp3 to=$&tr3
meas tran held3 find v(xdut.xanalog.hold) at=$&tr3
meas tran out3 find v(out) at=$&tr3
meas tran loadend3 find v(xdut.xanalog.xcore_xota_nl) at=$&tend3
meas tran xend3 find v(xdut.xanalog.xcore_x) at=$&tend3

* IN left over at each read, as a share of its pulse
meas tran inread1 find v(in) at=$&tr1
meas tran inread2 find v(in) at=$&tr2
meas tran inread3 find v(in) at=$&tr3

* PEAK after each input peak, and OUT there against OUT at the read
* The 500 mV pulse starts while PEAK of the 50 mV one is up, so PEAK drops and rises again.
let tpk1 = tp1 + tpk
let tpk2 = tp2 + tpk
let tpk3 = tp3 + tpk
meas tran t_peak1 when v(peak) = 0.6 rise=1 from=$&tp1
meas tran t_peak2 when v(peak) = 0.6 rise=1 from=$&tpk2
meas tran t_peak3 when v(peak) = 0.6 rise=1 from=$&tp3
meas tran t_drop2 when v(peak) = 0.6 fall=1 from=$&tp2
meas tran out_peak1 find v(out) at=t_peak1
meas tran out_peak2 find v(out) at=t_peak2
meas tran out_peak3 find v(out) at=t_peak3
meas tran pf_fall1 when v(xdut.pf) = 0.6 fall=1 from=$&tpk1
meas tran pf_fall2 when v(xdut.pf) = 0.6 fall=1 from=$&tpk2
meas tran pf_fall3 when v(xdut.pf) = 0.6 fall=1 from=$&tpk3

* supply and bias input, from the first READY to the end
meas tran idda avg i(vdda) from=t_ready to=$&tstop
meas tran vsupply avg v(vdda) from=t_ready to=$&tstop
meas tran ibias_avg avg i(vibias) from=t_ready to=$&tstop

let error1 = abs(held1 - peak1) * 1000
let error2 = abs(held2 - peak2) * 1000
let error3 = abs(held3 - peak3) * 1000
* the ADC sees the pulse as OUT above its own baseline level, which stands for VBASE
let out_error1 = abs(out1 - outref1 - (peak1 - 1.3)) * 1000
let out_error2 = abs(out2 - outref1 - (peak2 - 1.3)) * 1000
let out_error3 = abs(out3 - outref2 - (peak3 - 1.3)) * 1000
* the follower's gain from its reference level to each capture, which out_error_mv includes
let fgain1 = (out1 - outref1) / (held1 - holdref1)
let fgain2 = (out2 - outref1) / (held2 - holdref1)
let fgain3 = (out3 - outref2) / (held3 - holdref2)
let power = (-idda * vsupply + ibias_avg * 3.3) * 1e6
let left1 = (inread1 - 1.3) / amp1 * 100
let left2 = (inread2 - 1.3) / amp2 * 100
let left3 = (inread3 - 1.3) / amp3 * 100
let latency1 = (t_peak1 - tpk1) * 1e6
let latency2 = (t_peak2 - tpk2) * 1e6
let latency3 = (t_peak3 - tpk3) * 1e6
let peak_hold1 = abs(out_peak1 - out1) * 1000
let peak_hold2 = abs(out_peak2 - out2) * 1000
let peak_hold3 = abs(out_peak3 - out3) * 1000
let pf_after1 = (pf_fall1 - tpk1) * 1e9
let pf_after2 = (pf_fall2 - tpk2) * 1e9
let pf_after3 = (pf_fall3 - tpk3) * 1e9
echo "capture_error_mv = $&error1"
echo "capture_error_mv = $&error2"
echo "capture_error_mv = $&error3"
echo "out_error_mv = $&out_error1"
echo "out_error_mv = $&out_error2"
echo "out_error_mv = $&out_error3"
echo "active_power_uw = $&power"
echo "peak_latency_us = $&latency1"
echo "peak_latency_us = $&latency2"
echo "peak_latency_us = $&latency3"
echo "peak_hold_error_mv = $&peak_hold1"
echo "peak_hold_error_mv = $&peak_hold2"
echo "peak_hold_error_mv = $&peak_hold3"
echo "PEAK rises (s): $&t_peak1 $&t_peak2 $&t_peak3, drops as the 500 mV pulse starts (s): $&t_drop2"
echo "pf falls after each input peak (ns): $&pf_after1 $&pf_after2 $&pf_after3"
echo "READY edges (s): $&t_ready $&t_ready2"
echo "follower reference, OUT and hold before each READY (V): $&outref1 $&holdref1 $&outref2 $&holdref2"
echo "follower gain, OUT over hold from the reference to each capture: $&fgain1 $&fgain2 $&fgain3"
echo "IN above baseline at each read (% of the pulse): $&left1 $&left2 $&left3"
echo "x node at the end of charging (V): $&xend1 $&xend2 $&xend3"
echo "load diode node at the end of charging (V): $&loadend1 $&loadend2 $&loadend3"
set wr_singlescale
set wr_vecnames
wrdata function_waves.txt v(in) v(xdut.xanalog.hold) v(out) v(ready) v(xdut.pf) v(peak)
.endc

.end
