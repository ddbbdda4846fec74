* wake: wake-up time, bias start-up and the first pulse after READY

.include benches/include/fixture.spice
.include benches/include/clock.spice
.include cells/peakhold.spice
.include build/rtl/sequencer.spice

.param twake = 0.3u
* READY edges of this stimulus: after wake, and after the CLEAR at tclear, which comes once the
* first capture has been read
.param tready1 = 2.4258u tready2 = 7.0758u
.param tclear = 5.95u
* a pulse that peaks while reset is still closed, 0.5 us before READY
.param early_amp = 0.8 early_tpk = 0.5u
.param amp = 0.5 tpk = 1u
* both captures read 2.5 us after their input peaks, where the ADC reads
.param tread1 = {tready1 + tpk + 2.5u} tread2 = {tready2 + tpk + 2.5u}
.param tstop = {tread2 + 50n}
.csparam tread1 = {tread1} tread2 = {tread2} tstop = {tstop} tclear = {tclear} tready1 = {tready1} tready2 = {tready2} tpk = {tpk}

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* LOGIC INPUTS, 1 ns edges through 200 Ohm
vrstn rstn_src 0 pwl(0 0 200n 0 201n {vddl})
rrstn rstn_src rst_n 200
vwake wake_src 0 pwl(0 0 {twake} 0 {twake + 1n} {vddl})
rwake wake_src wake 200
vclear clear_src 0 pwl(0 0 {tclear} 0 {tclear + 1n} {vddl} {tclear + 500n} {vddl} {tclear + 501n} 0)
rclear clear_src clear 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + early_amp * shaped(time, tready1 - 0.5u - early_tpk, early_tpk)
+ + amp * shaped(time, tready1, tpk) + amp * shaped(time, tready2, tpk)
rin in_src in 2k

* time points on the measured input peaks
vmark mark 0 pwl(0 0 {tready1 + tpk} 0 {tready1 + tpk + 1n} 1 {tready2 + tpk} 1 {tready2 + tpk + 1n} 0)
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
save v(wake) v(ready) v(peak) v(xdut.pf) v(in) v(xdut.xanalog.hold) v(xdut.xanalog.xcore_vbn) v(out)
tran 2n $&tstop 0 $&step_cap

* wake-up
meas tran t_wake when v(wake) = 0.6 rise=1
meas tran t_ready when v(ready) = 0.6 rise=1
meas tran t_ready2 when v(ready) = 0.6 rise=2
let ready_us = (t_ready - t_wake) * 1e6

* bias settled: vbn within 0.5 mV of its settled value, under 1% of the unit current at gm/ID 13
* The settled value is taken in the quiet SETTLE state after the CLEAR.
let settle_from = tclear + 0.6u
let settle_to = tclear + 1.1u
meas tran vbn_final avg v(xdut.xanalog.xcore_vbn) from=$&settle_from to=$&settle_to
let vbn = v(xdut.xanalog.xcore_vbn)
let outside = abs(vbn - vbn_final) gt 0.5m
let before_ready = time lt t_ready
let t_bias = vecmax(time * outside * before_ready)
* still outside the band at READY: the settling time is the last excursion before the settled window
meas tran vbn_ready find v(xdut.xanalog.xcore_vbn) at=$&t_ready
if abs(vbn_ready - vbn_final) > 0.5m
  let t_bias = vecmax(time * outside * (time lt settle_from))
end
let bias_margin_us = (t_ready - t_bias) * 1e6

* first pulse after READY, and the same pulse after a CLEAR and READY sequence
* The first window opens 0.5 us after READY, past the early pulse's tail.
let first_from = tready1 + 0.5u
meas tran peak1 max v(in) from=$&first_from to=$&tread1
meas tran held1 find v(xdut.xanalog.hold) at=$&tread1
meas tran peak2 max v(in) from=$&tready2 to=$&tread2
meas tran held2 find v(xdut.xanalog.hold) at=$&tread2
let against_reference = abs(held1 - held2) * 1000
let against_peak = abs(held1 - peak1) * 1000

* no PEAK from WAKE to the first pulse's peak, through the early pulse's tail at READY
let first_peak = tready1 + tpk
meas tran early_peak_v max v(peak) from=t_wake to=$&first_peak
meas tran early_pf_v max v(xdut.pf) from=t_ready to=$&first_peak
let early_peak = early_peak_v gt 0.6
echo "ready_us = $&ready_us"
echo "peak_before_pulse = $&early_peak"
echo "highest PEAK and pf from WAKE to the first pulse's peak (V): $&early_peak_v $&early_pf_v"
echo "bias_margin_us = $&bias_margin_us"
echo "first_pulse_error_mv = $&against_reference"
echo "first_pulse_error_mv = $&against_peak"
echo "READY edges (s): $&t_ready $&t_ready2"
echo "input peaks of the first and the reference pulse (V): $&peak1 $&peak2"
set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(in) v(xdut.xanalog.hold) v(out) v(ready) v(wake) v(xdut.xanalog.xcore_vbn) v(peak)
.endc

.end
