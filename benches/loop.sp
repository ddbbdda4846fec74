* loop: peak-detect loop gain, broken at the OTA feedback input

.include benches/include/fixture.spice

.param vin_dc = 1.8
.param icharge = 0.1u

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at 3.3 V levels through 200 Ohm: awake, reset open
vsleep sleep_src 0 0
rsleep sleep_src sleep 200
vsleepb sleepb_src 0 {vdd}
rsleepb sleepb_src sleepb 200
vrst rst_src 0 0
rrst rst_src rst 200

* INPUT through 2 kOhm
vin in_src 0 {vin_dc}
rin in_src in 2k

* LOOP BREAK
* The inductor closes the loop at DC only, and the stimulus drives fb above a few Hz.
lbreak hold fb 1e9
cinject inject fb 1
vinject inject 0 dc 0 ac 1

* charging current drawn from hold
icharge hold 0 {icharge}

* CORE AND LOADS
xcore vdda 0 ibias vbase in fb hold out sleep sleepb rst flag flagb core
xadc out 0 adc_load

* probe for the capacitance at x
iprobe 0 xcore.x dc 0 ac 0

.control
set num_threads=1
save v(hold) v(fb) v(xcore.x)

foreach current 0.1u 4u
  alterparam icharge = $current
  reset
  alter vinject acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 1g
  let gain = -v(hold) / v(fb)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac f_cross when gain_db = 0 fall = 1
  meas ac phase_cross find phase_deg at = f_cross
  let margin = 180 + phase_cross
  echo "pm_deg = $&margin"
  echo "crossover at $current (Hz): $&f_cross"
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$current}.txt gain_db phase_deg

  alter vinject acmag = 0
  alter iprobe acmag = 1
  ac lin 1 1meg 1meg
  let cx = imag(1 / v(xcore.x)) / (2 * pi * 1meg) * 1e15
  if $current = 0.1u
    echo "c_x_ff = $&cx"
  else
    echo "capacitance at x with $current (fF): $&cx"
  end
end
.endc

.end
