* flag: pf after the input's peak, small pulses, and pf while armed without a pulse

.include benches/include/fixture.spice

* Reset opens at 1 us, after the bias has settled, and IN stays at the baseline for 20 us.
* The pulses follow without a reset between them, each charging hold from the last capture,
* except that reset is closed once after the 1 V pulse so the 0.5 us pulse starts from the baseline.
* A current injected into chg at the end gives its capacitance and the sink current.
.param t_open = 1u
.param t_quiet = {t_open + 20u}
.param t_tiny = {t_quiet} t_small = {t_quiet + 2.5u} t_50 = {t_quiet + 5u}
.param t_200 = {t_quiet + 7.5u} t_1000 = {t_quiet + 10u} t_500 = {t_quiet + 14u}
.param t_close = {t_1000 + 2.5u} t_reopen = {t_1000 + 3.5u}
.param t_inject = {t_500 + 2.5u} t_end = {t_inject + 1u}
* the sequencer's blanking (8 cycles at 20 MHz) less its two-flop synchroniser
.param blanking = 0.3u
.csparam supply = {vdd} logic = {vddl}
.csparam open = {t_open} quiet = {t_quiet} blank = {blanking} stop = {t_end}
.csparam tiny = {t_tiny} small = {t_small} pk_50 = {t_50 + 1u} pk_200 = {t_200 + 1u}
.csparam pk_1000 = {t_1000 + 1u} pk_500 = {t_500 + 0.5u} inject = {t_inject}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm, 1 ns edges: awake throughout
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {t_open} {vddl} {t_open + 1n} 0
+ {t_close} 0 {t_close + 1n} {vddl} {t_reopen} {vddl} {t_reopen + 1n} 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + 0.005 * shaped(time, t_tiny, 1u) + 0.03 * shaped(time, t_small, 1u)
+ + 0.05 * shaped(time, t_50, 1u) + 0.2 * shaped(time, t_200, 1u) + 1.0 * shaped(time, t_1000, 1u)
+ + 0.5 * shaped(time, t_500, 0.5u)
rin in_src in 2k

* time points on the input peaks
vmark mark 0 pwl(0 0 {t_50 + 1u} 0 {t_50 + 1.001u} 1 {t_200 + 1u} 1 {t_200 + 1.001u} 0
+ {t_1000 + 1u} 0 {t_1000 + 1.001u} 1 {t_500 + 0.5u} 1 {t_500 + 0.501u} 0)
rmark mark 0 1meg

* MACRO AND LOADS
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

* 45 nA into chg for 0.3 us at the end of the run: chg's rise and its fall on the sink alone
* give its capacitance and the sink current
iprobe 0 xdut.xcore.xflag.chg pwl(0 0 {t_inject} 0 {t_inject + 1n} 45n {t_inject + 0.3u} 45n
+ {t_inject + 0.3u + 1n} 0)

.control
set num_threads=1

save v(pf) v(xdut.xcore.xflag.chg) v(xdut.xcore.xflag.vref)
* The step is capped at 5 ns. With a 20 ns cap one mismatch seed stopped with "timestep too small"
* as the flag switched after the 50 mV peak, and a 5 ns cap ran that seed through.
tran 2n $&stop 0 5n
let tlast = time[length(time) - 1]

if tlast >= stop * 0.999
  let high = v(pf) gt logic / 2
  let count = length(high)
  let rises = high[1, count - 1] gt high[0, count - 2]
  let times = time[1, count - 1]

  * FALSE PF while armed, from the end of the blanking to 20 us after reset opens
  * A pf already high when the window opens counts as a rise.
  let inside = (times ge open + blank) and (times le quiet)
  let false_count = mean(rises * inside) * (count - 1)
  let window_start = open + blank
  meas tran pf_at_window find v(pf) at=$&window_start
  if pf_at_window > logic / 2
    let false_count = false_count + 1
  end
  echo "false_pf = $&false_count"

  * SMALL PULSES, each from its start to the start of the next
  let inside = (times ge tiny) and (times lt small)
  let tiny_count = mean(rises * inside) * (count - 1)
  echo "pf_5mv_rises = $&tiny_count"
  let inside = (times ge small) and (times lt small + 2.5u)
  let small_count = mean(rises * inside) * (count - 1)
  echo "pf_30mv_rises = $&small_count"

  * LATENCY: the last time pf is high from 0.9 us before each peak to 1.5 us after it, less the peak
  * A pf still high 1.5 us after a peak prints 1500 ns, a bound rather than a fall.
  compose peaks values $&pk_50 $&pk_200 $&pk_1000 $&pk_500
  let k = 0
  while k < 4
    let peak = peaks[k]
    let inside = (time ge peak - 0.9u) and (time le peak + 1.5u)
    let last_high = vecmax(time * high * inside)
    let latency = (last_high - peak) * 1e9
    echo "pf_latency_ns = $&latency"
    let k = k + 1
  end

  * CHG CAPACITANCE AND SINK from the injected current, slopes between 0.7 and 1.0 V
  * Crossings are read from the vectors on a 2 ns grid, so a chg that never falls back prints no
  * figure here instead of stopping the run.
  linearize v(xdut.xcore.xflag.chg) v(xdut.xcore.xflag.vref)
  let chg = v(xdut.xcore.xflag.chg)
  let after = time ge inject
  let rise_low = vecmin(time + (1 - after * (chg gt 0.7)))
  let rise_high = vecmin(time + (1 - after * (chg gt 1.0)))
  let fall_high = vecmax(time * after * (chg gt 1.0))
  let fall_low = vecmax(time * after * (chg gt 0.7))
  let settled = (fall_low lt stop - 0.1u) and (fall_high gt rise_high) and (rise_high gt rise_low)

  * CHG FALL after the 1 V peak, from its level at the peak to the comparator's reference
  meas tran chg_top find v(xdut.xcore.xflag.chg) at=$&pk_1000
  meas tran reference find v(xdut.xcore.xflag.vref) at=$&pk_1000
  if settled
    let slope_up = 0.3 / (rise_high - rise_low)
    let slope_down = 0.3 / (fall_low - fall_high)
    let capacitance = 45n / (slope_up + slope_down)
    let sink = capacitance * slope_down
    let swing = chg_top - reference
    let fall_time = capacitance * swing / sink * 1e9
    let capacitance_ff = capacitance * 1e15
    let swing_mv = swing * 1000
    let sink_na = sink * 1e9
    echo "chg_cap_ff = $&capacitance_ff"
    echo "chg_swing_mv = $&swing_mv"
    echo "chg_sink_na = $&sink_na"
    echo "chg_fall_ns = $&fall_time"
  else
    echo "flag: chg did not rise and fall through 0.7 and 1.0 V around the injected current"
  end
else
  echo "flag: run ended at $&tlast s, before $&stop s"
end
.endc

.end
