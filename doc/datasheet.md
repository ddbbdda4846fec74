# TitrePeakHold datasheet

TitrePeakHold is a peak-detect sample-and-hold hard macro in IHP SG13G2. It sits in the
pulse-height channel of a radiation-sensor chip, between the shaper and the ADC. The macro holds
the peak of a shaped detector pulse on a 2 pF capacitor and buffers it to the ADC input. Between
acquisition windows it sleeps, and a small sequencer wakes it in a fixed number of clock cycles.

The hold path is a five-transistor OTA whose output drives a PMOS current mirror. The mirror
charges the hold capacitor, and hold is fed back to the OTA's inverting input. When the pulse turns
over the mirror cuts off, so no diode drop or switch lies between the input and the held value.
A reset switch restores hold to the baseline VBASE, and a source follower in its own isolbox
drives OUT. A replica of the mirror output bleeds a multiple of its leakage out of hold, so the net
leakage always discharges hold.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V, 0 | analog supply and common ground |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| IBIAS | in | about 0.7 V | 4 uA sunk from the channel's reference, opened in sleep |
| VBASE | in | 1.3 V | baseline that reset restores |
| IN | in | 1.3 to 2.3 V | shaped pulse, positive on the baseline |
| OUT | out | about 0.6 to 1.7 V | held level to the ADC, hold less the follower's Vgs |
| CLK | in | VDDL | 20 MHz clock |
| RST_N | in | VDDL | asynchronous reset, active low, forces SLEEP |
| WAKE | in | VDDL | acquisition request, high while the channel is awake |
| CLEAR | in | VDDL | reset request after conversion, taken on its rising edge |
| READY | out | VDDL | armed and tracking |
| PEAK | out | VDDL | a peak is held and OUT may be converted; low again once READY falls |

## Sequencer

The sequencer runs from VDDL, and two level shifters with a power-on default take its sleep and
rst outputs to 3.3 V. A down-shifter brings the peak flag to it as pf. WAKE, CLEAR and pf pass
two-flop synchronisers.

| State | sleep | rst | READY | PEAK | Left after |
|---|---|---|---|---|---|
| SLEEP | 1 | 1 | 0 | 0 | WAKE is seen |
| BIAS | 0 | 1 | 0 | 0 | 30 cycles |
| SETTLE | 0 | 1 | 0 | 0 | 10 cycles |
| READY | 0 | 0 | 1 | 0 | pf high for 3 cycles after 8 cycles of blanking, or a CLEAR edge |
| ARMED | 0 | 0 | 1 | 0 | pf low for 2 cycles, or a CLEAR edge |
| FLAG | 0 | 0 | 1 | 1 | pf high again (pile-up, back to ARMED), or a CLEAR edge |
| REARM | 0 | 1 | 0 | 0 | 44 cycles after PEAK rose, less CLEAR and SETTLE |
| CLEAR | 0 | 1 | 0 | 0 | 10 cycles, then SETTLE |

WAKE low returns the sequencer to SLEEP from any state. Reset opens on the clock edge that raises
READY, so a pulse that peaks before READY is never taken as the first capture.

## Peak flag

A small PMOS copy of the rectifier's diode sources a share of the charging current into a node
chg against a sink of about 15 nA from the bias. While the rectifier charges hold, chg rises to a
clamp; when the pulse turns over and the mirror cuts off, the sink pulls chg down past a
comparator, a Schmitt trigger restores VDDA levels, and a down-shifter on VDDL gives pf. chg is
held low while sleep or rst is high, because with reset closed the rectifier already sources
tens of nanoamperes into the reset switch. The sequencer filters pf and raises PEAK.

The controller converts OUT on PEAK's rise, then raises CLEAR and keeps it high until READY falls.
A pulse that arrives while PEAK is up drops PEAK, and PEAK rises again once that pulse has turned
over, so a conversion started on PEAK never reads a moving OUT; a controller that counts pile-ups
may discard that event. After a CLEAR, READY rises no earlier than 2.2 us after PEAK rose, so the
pulse's tail has returned to the baseline before hold is released.

The ADC's 2 pF input must stay connected to OUT through the capture and hold its sample (open its
sampling switch) at PEAK's rise. A sampling capacitor that is connected discharged at PEAK's rise
pulls OUT down and, through the follower's gate, hold below IN while IN is still near its peak; the
loop charges hold back to IN, hold is left above the captured peak once OUT recovers, and the
integral error then fails its limit at the fast corner. OUT falls only as fast as the follower's
8 uA sink discharges the load, so a capacitor connected from a higher level needs time to settle.

The flag's comparator and the down-shifter draw from VDDA and VDDL only while the macro is awake.
The rows of power and wake-up, before the flag (clean-clone run of the macro without it) and with
it (the run of the results table), extracted analog path:

| Row | Limit | Before the flag | With the flag | Margin with the flag |
|---|---|---|---|---|
| active_power, typical | at most 200 uW | 68.42 uW | 71.74 uW | 128.3 uW |
| sleep_current, worst corner, 85 C | at most 100 nA | 4.167 nA | 4.237 nA | 95.8 nA |
| wake_time, every corner | at most 3 us | 2.125 us | 2.125 us | 0.875 us |
| powerup_supply, worst corner, 85 C | at most 100 nA | 1.339 nA | 1.376 nA | 98.6 nA |
| powerup_sleep and powerup_rst | at least 0.9 | 1.00 | 1.00 | 0.10 |

<!-- generated by tools/datasheet.py: peak -->
PEAK rises 0.276 to 0.326 us after the input's peak for 50 mV, 500 mV and 1 V pulses at 1 us peaking, and OUT at PEAK's rise lies within 1.14 mV of OUT 2.5 us after the peak, at the typical, slow and fast corners (function bench, extracted analog, schematic sequencer).

![peak](peak.png)

*IN, hold and OUT with pf and PEAK around the first and the last pulse of the function bench at the typical corner, extracted analog, schematic sequencer. Generated by tools/datasheet.py from build/signoff/peakhold.*
<!-- end of generated peak -->

## Normal operation

<!-- generated by tools/datasheet.py: wake -->
- The channel raises WAKE. READY rises 2.125 us after WAKE at the typical, slow and fast corners (wake bench in build/signoff/peakhold, extracted analog, schematic sequencer). The bias has settled by then, and reset opens on the clock edge that raises READY.
<!-- end of generated wake -->
- Hold follows IN upwards and stays at the peak once the pulse turns over. PEAK then rises, and
  the ADC converts OUT.
- The channel raises CLEAR after the conversion, while READY is high, and holds it until READY
  falls. Hold is reset to VBASE for 10 cycles, SETTLE follows, and READY rises again, no earlier
  than 2.2 us after PEAK rose. A CLEAR edge seen in any other state is dropped.
- The channel drops WAKE to sleep. The follower is then unbiased and OUT drifts towards VDDA, so
  the ADC must not sample it in sleep.

## Results

A figure is the worst value at that corner as signoff judges the row: the largest for a row with a
maximum, the smallest for a row with a minimum, and for a signed row the value nearest to or
furthest past either limit. A blank cell is a corner at which the row is not judged. Stretch rows
gate nothing. A row marked out of reach is measured and not met, and stands on signoff/pending
with the three attempts recorded on the row. The view of a deck's row is read from the netlists of the run itself, so "extracted
analog" means Magic's extraction of the drawn analog cell. Rows of the command benches name what
they simulate instead: "model" for the Verilog-A model bench, "RTL and gate netlist" for the
logic bench and "routed sequencer" for the flow.

<!-- generated by tools/datasheet.py: results -->
Generated by tools/datasheet.py from build/signoff/peakhold, build/signoff/analog, build/signoff/core.

| Row | What is measured | Limit | typical | slow | fast | Status | View | Bench |
|---|---|---|---|---|---|---|---|---|
| `peakhold:function_typ` | whole macro with its sequencer: wake, capture 50 mV, 500 mV and 1 V pulses (1 us peaking), hold, clear; magnitude of the held value at the hold node minus the input peak, printed for each pulse | at most 5 mV | 0.882 |  |  | met | extracted analog, schematic sequencer | function |
| `peakhold:function` | the same capture error magnitudes at every corner | at most 5 mV | 0.882 | 0.722 | 1.061 | met | extracted analog, schematic sequencer | function |
| `peakhold:active_power` | 3.3 V supply and bias input power, averaged over capture cycles | at most 200 uW | 71.74 |  |  | met | extracted analog, schematic sequencer | function |
| `peakhold:inl` | integral error after a best-fit gain and offset, 50 mV to 1 V pulses with 1 us peaking, at the ADC input and referred to the input, on the extracted layout | at most 5 mV | 0.5462 | 0.4858 | 0.6599 | met | extracted analog | linearity |
| `peakhold:small_pulse` | error of a 20 mV pulse from the best-fit line of the inl row, referred to the input | at most 2 mV | 0.9105 | 0.8733 | 1.144 | met (stretch) | extracted analog | linearity |
| `peakhold:short_peaking` | held value of a 500 mV pulse with 0.5 us peaking minus that with 1 us peaking, magnitude | at most 5 mV, at -40, 27, 85 C | 1.117 | 2.173 | 0.301 | met | extracted analog | peaking |
| `peakhold:phase_margin` | peak-detect loop phase margin, loop broken at the feedback input, at 0.1 uA and 4 uA charging current | at least 45 deg, at -40, 27, 85 C | 56.96 | 59.79 | 53.91 | met | extracted core | loop |
| `peakhold:offset_sigma` | untrimmed offset, held ADC input minus input peak for a 500 mV pulse, sigma of 30 fixed seeds | at most 4 mV, sigma of 30 seeds | 2.736 | 2.757 | 2.724 | met | extracted analog | offset |
| `peakhold:droop` | rate of change of OUT while a 50 mV and a 1 V capture are held, each printed, at 85 C, signed, on the extracted layout | -100 to 100 uV/us, at 85 C | -4.8 | -2.125 | -23.26 | met | extracted analog | droop |
| `peakhold:droop_low` | the droop row's stretch bound | -30 to 30 uV/us, at 85 C | -4.8 | -2.125 | -23.26 | met (stretch) | extracted analog | droop |
| `peakhold:sleep_current` | current from the 3.3 V supply and the bias input in power-down at 85 C, averaged from a transient over a window that starts 50 us after sleep is entered | at most 100 nA, at 85 C | 0.7493 | 0.1457 | 4.237 | met | extracted analog | sleep |
| `peakhold:wake_time` | wake request at the sequencer's input to READY | at most 3 us | 2.125 | 2.125 | 2.125 | met | extracted analog, schematic sequencer | wake |
| `peakhold:bias_startup` | READY time minus the time at which the bias currents settle within 1% of their final values | at least 0 us | 0.6922 | 0.7446 | 0.6672 | met | extracted analog, schematic sequencer | wake |
| `peakhold:first_pulse` | first 500 mV pulse after READY, starting at READY: magnitude of its held value minus that of the same pulse after a full CLEAR and READY sequence, and magnitude of its held value minus its own input peak, both printed | at most 5 mV | 1.269 | 1.272 | 1.265 | met | extracted analog, schematic sequencer | wake |
| `peakhold:model_agreement` | Verilog-A model against the transistors over the 1 us amplitude set, largest difference | at most 2 mV | 1.131 |  |  | met | model | model |
| `peakhold:logic_bench` | self-checking bench of the sequencer against its reference model | at most 0 | 0 |  |  | met | RTL and gate netlist | logic |
| `peakhold:logic_reset` | outputs that are unknown after reset in Icarus | at most 0 | 0 |  |  | met | RTL and gate netlist | logic |
| `peakhold:setup_slack` | worst setup slack of the routed sequencer at the kit's slow and fast corners with a 5% derate | at least 0 ns | 8.8 |  |  | met | routed sequencer | flow |
| `peakhold:hold_slack` | worst hold slack of the routed sequencer at the kit's slow and fast corners with a 5% derate | at least 0 ns | 0.1144 |  |  | met | routed sequencer | flow |
| `peakhold:route_violations` | violations left by the router on the sequencer | at most 0 | 0 |  |  | met | routed sequencer | flow |
| `peakhold:powerup_sleep` | sleep as a fraction of VDDA with VDDL at 0, VDDA ramped in 1 us and in 100 us (DR6) | at least 0.9 | 1 | 1 | 1 | met | extracted analog | powerup |
| `peakhold:powerup_rst` | rst as a fraction of VDDA with VDDL at 0, VDDA ramped in 1 us and in 100 us (DR6) | at least 0.9 | 1 | 1 | 1 | met | extracted analog | powerup |
| `peakhold:powerup_supply` | VDDA and IBIAS current with VDDL at 0 after either ramp (DR6) | at most 100 nA, at 85 C | 1.23 | 1.376 | 1.232 | met | extracted analog | powerup |
| `peakhold:late_pulse` | 50 mV pulse arriving 1 ms after reset opens: magnitude of its held value minus its input peak | at most 5 mV, at 85 C | 1.187 | 1.29 | 1.09 | met | extracted analog | droop |
| `peakhold:droop_mismatch` | droop after a 50 mV and a 1 V capture at 85 C, every one of 30 fixed mismatch seeds | -100 to 100 uV/us, at 85 C, every one of 30 seeds |  |  | -26.71 | met | extracted analog | droop |
| `peakhold:late_pulse_mismatch` | 50 mV pulse 1 ms after reset opens, every one of 30 fixed mismatch seeds | at most 5 mV, at 85 C, every one of 30 seeds |  | 4.691 | 4.535 | met | extracted analog | droop |
| `peakhold:armed_drift` | slope of hold while armed with IN at the baseline, least-squares line over 200 us to 1 ms after reset opens, at 85 C (DR2) | at most 0 uV/us, at 85 C | 3.336 | 2.265 | 1.54 | not met, out of reach, pending | extracted analog | droop |
| `peakhold:isolbox_leakage` | reverse current of the follower's isolbox, p-well at the lowest and highest level of OUT, n-well on VDDA; it stands in for the junction that the extraction leaves out | at most 10 nA, at 85 C | 0.01639 | 0.01457 | 0.0182 | met | kit devices only | isolbox |
| `peakhold:model_droop` | droop at OUT after a 50 mV and a 1 V capture on the Verilog-A model, with the leakage fitted at 85 C, each printed | -100 to 100 uV/us, at 85 C | -4.775 | -2.062 | -23.35 | met | model | model |
| `peakhold:feedthrough` | magnitude of the held level's move at hold and at OUT referred to hold (OUT's move over the follower's gain): from 0.5 us to 2.5 us after a 1 V peak as IN falls back, and across a 500 mV pulse under the held level, no reset between | at most 0.5 mV | 0.08945 | 0.07642 | 0.1628 | met | extracted analog | feedthrough |
| `peakhold:pf_latency` | time of pf's last fall after the input's peak, for 50 mV, 200 mV and 1 V pulses at 1 us peaking and a 500 mV pulse at 0.5 us peaking, each printed; PEAK rises 5 cycles (250 ns) after that fall, so a small pulse whose charging current drops below the threshold just before its peak still raises PEAK after the peak | -250 to 250 ns | 157.8 | 156.1 | 159.2 | met | extracted analog | flag |
| `peakhold:false_pf` | rises of pf with IN at the baseline from the end of the sequencer's blanking, 0.3 us after reset opens, to 20 us after it, every one of 30 fixed mismatch seeds | at most 0, every one of 30 seeds | 0 | not run | not run | not run at slow, fast | extracted analog | flag |
| `peakhold:pf_small_pulse` | rises of pf during a 30 mV pulse at 1 us peaking, which must be flagged | at least 1 | 1 | 1 | 1 | met | extracted analog | flag |
| `peakhold:pf_noise_pulse` | rises of pf during a 5 mV pulse at 1 us peaking, which must not be flagged | at most 0 | 0 | 0 | 0 | met | extracted analog | flag |
| `peakhold:peak_latency` | time from each input peak of the function bench (50 mV and 500 mV in one READY window, 1 V after a CLEAR) to PEAK's rise, the 500 mV one after the pile-up drop | at most 1 us | 0.3258 | 0.326 | 0.3257 | met | extracted analog, schematic sequencer | function |
| `peakhold:peak_hold_error` | magnitude of OUT at PEAK's rise minus OUT 2.5 us after the input peak, for each pulse of the function bench | at most 1 mV | 0.873 | 0.689 | 1.143 | not met, pending | extracted analog, schematic sequencer | function |
| `peakhold:peak_before_pulse` | PEAK raised between WAKE and the first pulse's peak, through a pulse's tail at READY (1 if so) | at most 0 | 0 | 0 | 0 | met | extracted analog, schematic sequencer | wake |
| `analog:inl` | integral error of the drawn analog path after a best-fit gain and offset, 50 mV to 1 V pulses with 1 us peaking, at the ADC input and referred to the input | at most 5 mV | 0.5462 | 0.4858 | 0.6599 | met | extracted analog | linearity |
| `core:phase_margin` | peak-detect loop phase margin of the drawn core, loop broken at the feedback input, at 0.1 uA and 4 uA charging current | at least 45 deg, at -40, 27, 85 C | 56.96 | 59.79 | 53.91 | met | extracted core | loop |

The follower's p-well junction from OUT to VDDA is 174 to 216 fF by the kit's model, with OUT at 0.6 V and 1.7 V, at the typical, slow and fast corners (isolbox bench). It is in neither the schematic nor the extracted view, so no other figure here includes it.
<!-- end of generated results -->

## Curves

<!-- generated by tools/datasheet.py: plots -->
![capture error](capture_error.png)

*Capture error at hold against pulse amplitude (1 us peaking) at the typical, slow and fast corners, extracted analog, from the linearity bench's captures. Generated by tools/datasheet.py from build/signoff/peakhold.*

![droop](droop.png)

*OUT while a 50 mV and a 1 V capture are held at 85 C, at the typical, slow and fast corners, extracted analog, relative to OUT 7 us after the input peak. Generated by tools/datasheet.py from build/signoff/peakhold.*

![wake](wake.png)

*Wake-up at the typical corner, extracted analog, schematic sequencer: WAKE, READY and the bias node vbn. READY rises 2.13 us after WAKE. Generated by tools/datasheet.py from build/signoff/peakhold.*

![loop](loop.png)

*Loop gain and phase, loop broken at the feedback input, at 0.1 uA and 4 uA charging current, typical corner at 27 C, extracted core. Phase margins 57.1 and 76.5 deg. Generated by tools/datasheet.py from build/signoff/peakhold.*

![offset](offset.png)

*Offset (held OUT minus the input peak of a 500 mV pulse) of the mismatch seeds (30 at typical, 30 at slow, 30 at fast), extracted analog. Generated by tools/datasheet.py from build/signoff/peakhold.*

![layout](layout.png)

*Drawn layout of analog (core, both level shifters and the feedback strap), 164.9 x 133.3 um, 21,985 um2 from the cell's bounding box, rendered by KLayout with the kit's layer properties. Generated by tools/datasheet.py from build/gds/analog.gds.*
<!-- end of generated plots -->

## Held value after the peak

<!-- generated by tools/datasheet.py: held -->
As a pulse turns over, the input pair steers its whole tail current to the fb device, whose gate-source charge then leaves hold. Between 0.1 and 0.5 us after a 1 V peak at 1 us peaking hold moves -1.39 to -1.94 mV at the typical, slow and fast corners (feedthrough bench, extracted analog). The move is over within 0.5 us of the peak, so it is part of the capture error that the function, linearity and wake benches read 2.5 us after the peak, and the capture error's budget gives it a line of its own. From 0.5 us to 2.5 us after that peak, while IN returns to within 1 % of its baseline, and while a later 500 mV pulse passes under the held level, hold and OUT referred to hold move by at most 0.163 mV (feedthrough row).

*Generated by tools/datasheet.py from build/signoff/peakhold.*
<!-- end of generated held -->

OUT carries the held value through the follower, whose gain from its baseline level to a capture
is 0.993 to 0.995. The function bench prints OUT against the input peak less the follower's
baseline level (out_error_mv): 0.28, 3.28 and 5.92 mV for the 50 mV, 500 mV and 1 V pulses at
typical, and at most 6.55 mV at slow and 5.65 mV at fast (function bench of the clean-clone run
of `.ci/run`, extracted analog path). Almost all of it is the follower's gain, which the
channel's gain calibration takes out as the linearity row's best-fit line does. No row judges
it, while the capture error at hold, which the function row judges, stays within 1.02 mV.

## Reset with IN high

<!-- generated by tools/datasheet.py: reset_lift -->
With reset closed and IN at 2.3 V, the OTA steers its whole tail current through the rectifier into the reset switch: 8.12 to 8.21 uA, which lifts hold 51.7 to 55.8 mV above VBASE at the typical, slow and fast corners (reset_lift bench, extracted analog). The lift is gone once IN is back. With IN at the baseline, before the pulse and 0.5 us after its return alike, 35.3 to 39.9 nA still flows and hold sits 0.231 to 0.247 mV above VBASE, because the loop's static error would set hold a few millivolts above IN.

The lift does not reach the ADC. Reset is closed only in BIAS, SETTLE and CLEAR, and the ADC converts only in READY, with reset open. When reset opens while a pulse is still up, hold is below IN, so the loop charges it to the rest of that pulse as it would from VBASE.

*Generated by tools/datasheet.py from build/signoff/peakhold.sim.reset_lift.*
<!-- end of generated reset_lift -->

## Model

model/peakhold.va models the path from IN to OUT in continuous time. The loop error drives a soft
rectifier of transconductance gm, limited to imax and one pole behind its target, which charges
the hold capacitance chold. A capacitance cin from IN to hold carries IN's feedthrough, and a
steering charge qsteer leaves hold as hold rises above its balance point. The net leakage flows
out of hold, a reset switch closes to VBASE, and OUT = fgain hold + foffset. The model's header
gives each equation and the source of every parameter: fourteen are fitted by the model bench,
vrst is VDDL/2 of the corner, and vsmooth, wrst, ron, rout and iwidth are chosen, each with its
reason. An output chg is high while the charging current exceeds the fitted flag threshold ithr.

The model bench takes the fitted parameters from short runs of the extracted cells at the same
corner: gm, imax and the pole from one operating point at one charging current, chold from the
drawn array and the extracted hold net (the bench prints how far the fit lies from them), cin
from the extracted C(IN, hold), and the steering charge from the transistors' move of hold
between 0.1 and 0.5 us after a 50 mV and a 1 V peak. It prints each one, and then compares the
model with the transistors on a set of captures read 2.5 us after each input peak, eight
amplitudes at 1 us peaking and a 500 mV pulse at 0.5 us (model_agreement); it prints the 0.5 us
pulse's shift against 1 us peaking for both. It also holds a 50 mV and a 1 V capture on the
model at 85 C (model_droop). The table below lists what the bench printed. The model's leakage is read
10 us to 90 us after hold steps up from the baseline, because a step lifts the bleed mirror's gate
node, which relaxes over milliseconds, and the held value then droops faster than the DC leakage
alone would give.

The long linearity sweep and the pulse-height spectrum come from the model fitted at the typical
corner. The model is smoother than the transistors (its sweep's INL is far below the linearity
bench's), so the sweep shows the shape of the capture error, not its residue.

<!-- generated by tools/datasheet.py: model -->
Parameters fitted by the model bench on the extracted cells, one column a run. The model's header lists those that no run sets (vsmooth, wrst, ron, rout, iwidth) with the source of each value; vrst is VDDL/2 of the corner. Generated by tools/datasheet.py from build/signoff/peakhold.

| Parameter | Unit | Meaning | fast, 85 C | slow, 85 C | typical | typical, 85 C |
|---|---|---|---|---|---|---|
| gain | V/V | static gain of hold against IN | 1.0002 | 1.0003 | 1.0002 | 1.0003 |
| offset | V | hold minus IN at zero charging current | 0.00064893 | 0.00072895 | 0.00059369 | 0.00067745 |
| gm | A/V | rectifier transconductance | 5.3733e-05 | 5.0434e-05 | 5.8355e-05 | 5.2108e-05 |
| imax | A | charging current limit | 8.1272e-06 | 8.0189e-06 | 8.1002e-06 | 8.0753e-06 |
| fbw | Hz | loop bandwidth | 8.3459e+06 | 8.1792e+06 | 9.2878e+06 | 8.2594e+06 |
| chold | F | hold capacitance, the array and the extracted hold net | 1.9298e-12 | 2.3278e-12 | 2.1279e-12 | 2.1287e-12 |
| cin | F | capacitance from IN to hold in the extracted netlist | 1.7963e-16 | 1.7963e-16 | 1.7963e-16 | 1.7963e-16 |
| leak | A | net leakage out of hold at VBASE | 2.5728e-11 | 1.8868e-12 | 1.2518e-13 | 4.8839e-12 |
| gleak | A/V | rise of the leakage with hold | 1.9579e-11 | 2.7378e-12 | 7.3999e-13 | 5.3177e-12 |
| fgain | V/V | follower gain | 0.99522 | 0.99514 | 0.99505 | 0.99526 |
| foffset | V | follower output at hold = 0, extrapolated | -0.56172 | -0.65669 | -0.65907 | -0.61053 |
| ithr | A | charging current at which the peak flag falls | 3.0744e-08 | 3.275e-08 | 2.525e-08 | 3.1252e-08 |
| qsteer | C | charge that leaves hold as the pair steers to fb | 4.4442e-15 | 5.069e-15 | 4.1176e-15 | 4.608e-15 |
| wsteer | V | hold above its balance point at 76 % of that charge | 0.16603 | 0.3 | 0.17899 | 0.21963 |

![model linearity](model_linearity.png)

*Capture error of the Verilog-A model's long amplitude sweep. 100 points. Verilog-A model with parameters fitted at the typical corner. 100 amplitudes from 20 to 1000 mV, 1 us peaking; error_mv is hold minus the input peak; INL at OUT from 50 mV 0.014 mV. Generated by tools/datasheet.py from records/linearity_sweep.csv.*

![spectrum](spectrum.png)

*Pulse-height spectrum from the model with the core's noise at hold applied. 2000 events. Verilog-A model with parameters fitted at the typical corner. 2000 events from the lines 150 mV (0.25), 400 mV (0.5), 750 mV (0.25), seed 20261224; height referred to the input by the sweep's best-fit line at OUT. noise: 69.7 uV rms at hold, an estimate from .noise of the core from 10000 Hz to 1e+09 Hz. Generated by tools/datasheet.py from records/spectrum.csv.*
<!-- end of generated model -->

## How the figures were made

Every figure comes from `signoff run` of the three configurations: peakhold (every row of the
specification), core (the phase margin on the drawn core) and analog (the INL on the drawn analog
path). The analog-path benches run on Magic's extraction of analog, and the loop bench on the
extraction of core. The sequencer is not drawn, so the function and wake benches simulate its gate
netlist as schematic transistors beside the extracted analog path. The offset and mismatch droop
rows take 30 fixed seeds. The model bench compares the Verilog-A model with the transistors at the
typical corner, the logic bench runs the RTL and the gate netlist in Icarus, and the flow rows come
from the routed sequencer. The benches load OUT with a static 2 pF cap_cmim, the ADC's input,
connected from the start of each run to its end. No row uses the reset_lift bench, so `signoff
run` leaves it out, and `make datasheet` runs it at the three corners before reading it.

The curves are drawn from the waves and logs that the same runs leave in their folders, and a
caption names the run that a curve comes from. The capture error of the transistors is hold minus
the input peak, read at the linearity bench's sample times. The pulse-height spectrum takes its
noise as an estimate from .noise: the output noise of the core at the hold node while it tracks
with 0.1 uA of charging current, integrated from 10 kHz to 1 GHz, so the closed loop sets the
noise bandwidth. A seeded generator adds it to each event's held value. ngspice's .noise runs
with the sparse solver, because KLU breaks it.

`make datasheet` regenerates the results tables here and in the README, and every curve. It fails
when a run, a values table or a wave file is missing or garbled. Inputs that are not made yet are
named on its command line and then stated as left out. `tools/datasheet.py --blocks` regenerates
some blocks only; the wake, reset_lift and cells blocks need no whole run, only the single-bench
runs given with --plot-runs or the layouts.

## Not met and not built

These entries stand on signoff/pending, which CI prints.

<!-- generated by tools/datasheet.py: pending -->
- `isolbox-junction`: tool: signoff's LVS has no isolbox device, so the follower's p-well junction from OUT to VDDA (174 to 216 fF by the kit's model, isolbox bench at the three corners) is in neither signed view. With the kit's isolbox in the follower's schematic, signoff extracts the core with the kit's KLayout deck but lvs stops ("uses isolbox, which is neither a defined subcircuit nor a device of the kit") and Magic cannot extract analog; with the device only in an own netlist under the extracted key, pex refuses it as no extraction of the schematic. The clocked transient is not the obstacle: the function bench ran through at typical and fast on the extracted analog path with the isolbox added by hand (Design notes, Layout). The own row isolbox_leakage stands in for its leakage (at most 0.02 nA at 85 C, an upper bound set by ngspice's gmin)
- `peakhold:spec:armed_drift`: out of reach, with three attempts recorded on the row: best figures +3.35 at typical, +2.28 at slow, +1.55 at fast uV/us at 85 C (droop bench, extracted analog, clean-clone run of the rerouted layout); the attempts are recorded in records/armed_drift/; hold approaches its armed level from below through a rectifier in deep subthreshold, 6 to 13 mV above IN after 10 ms (Corners and crossings, section Armed level)
- `peakhold:spec:peak_hold_error`: not met at fast: 1.143 mV against at most 1 mV (function bench, extracted analog path with the sequencer as schematic transistors; 0.873 mV at typical, 0.689 mV at slow). PEAK rises 0.33 us after the input's peak, while the input pair's steering charge is still leaving hold (that move ends about 0.5 us after the peak, -1.4 to -1.9 mV for 1 V in the feedthrough bench), so OUT at PEAK lies up to 1.1 mV above OUT 2.5 us later. A PEAK later by four cycles (pf low for 6 cycles in place of 2) would let the steering finish; it is not tried yet, and no attempt is recorded
- `peak-flag-x-load`: the peak flag's copy adds about 4 fF to x on the extracted core (C_x 35.1 to 35.7 fF against 31.0 to 31.6 fF before the flag, loop bench at the three corners) against the 3 fF of the plan: its gate and 2.25 fF of wire, as the copy sits about 18 um of wire from the rectifier's diode. The phase margin row still holds (53.9 deg worst, fast)
- `peak-flag-chg-fall`: chg's C·ΔV/I on the extracted analog path is 88, 92 and 104 ns at typical, slow and fast (flag bench) against the 100 ns of the plan; pf_latency still holds (at most 159 ns)
<!-- end of generated pending -->
