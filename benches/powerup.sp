* powerup: shifter defaults and supply current with VDDA ramped while VDDL is absent

.include benches/include/fixture.spice

.param tfast = 1u
.param tslow = 100u
.csparam window_start = {tslow + 50u}
.csparam window_end = {tslow + 60u}

* SUPPLIES
* Each copy of the macro has its own VDDA ramp. VDDL stays at 0 for the whole run.
vfast vdda_fast 0 pwl(0 0 {tfast} {vdd})
vslow vdda_slow 0 pwl(0 0 {tslow} {vdd})
vddl vddl 0 0
vbase vbase 0 1.3

* BIAS REFERENCES
xibias_fast ibias_fast_src ibias_mirror
vibias_fast ibias_fast_src ibias_fast 0
xibias_slow ibias_slow_src ibias_mirror
vibias_slow ibias_slow_src ibias_slow 0

* CONTROLS
* The sequencer is unpowered with VDDL, so its outputs sit at 0.
vctl ctl_src 0 0
rsleep_fast ctl_src sleep_fast 200
rrst_fast ctl_src rst_fast 200
rsleep_slow ctl_src sleep_slow 200
rrst_slow ctl_src rst_slow 200

* INPUT AT THE BASELINE, through 2 kOhm
rin_fast vbase in_fast 2k
rin_slow vbase in_slow 2k

* MACROS AND ADC LOADS
xfast vdda_fast vddl 0 ibias_fast vbase in_fast out_fast sleep_fast rst_fast pf_fast analog
cpf_fast pf_fast 0 5f
xadc_fast out_fast 0 adc_load
xslow vdda_slow vddl 0 ibias_slow vbase in_slow out_slow sleep_slow rst_slow pf_slow analog
cpf_slow pf_slow 0 5f
xadc_slow out_slow 0 adc_load

.control
set num_threads=1
save i(vfast) i(vslow) i(vibias_fast) i(vibias_slow) v(vdda_fast) v(vdda_slow)
+ v(xfast.sleep) v(xfast.rst) v(xslow.sleep) v(xslow.rst)
* Every supply starts at 0, so the run starts from all nodes at 0 (uic) rather than from an
* operating point with unpowered latches, which converged only by the transient fallback.
tran 10n $&window_end 0 100n uic
let from = window_start
let to = window_end

* LEVELS AT THE END, as a fraction of the ramped supply
meas tran vdda_fast find v(vdda_fast) at=$&to
meas tran vdda_slow find v(vdda_slow) at=$&to
meas tran sleep_fast find v(xfast.sleep) at=$&to
meas tran rst_fast find v(xfast.rst) at=$&to
meas tran sleep_slow find v(xslow.sleep) at=$&to
meas tran rst_slow find v(xslow.rst) at=$&to

* SUPPLY CURRENT, VDDA plus the current into IBIAS, from 50 us after the slow ramp ends
let isupply_fast = -i(vfast) + i(vibias_fast)
let isupply_slow = -i(vslow) + i(vibias_slow)
meas tran ifast avg isupply_fast from=$&from to=$&to
meas tran islow avg isupply_slow from=$&from to=$&to

let sleep_frac_fast = sleep_fast / vdda_fast
let rst_frac_fast = rst_fast / vdda_fast
let sleep_frac_slow = sleep_slow / vdda_slow
let rst_frac_slow = rst_slow / vdda_slow
let supply_fast = ifast * 1e9
let supply_slow = islow * 1e9

* A window past the end of the run reads 0 instead of failing, so check the run length first.
let tlast = time[length(time) - 1]
if tlast >= to
  echo "sleep_frac = $&sleep_frac_fast"
  echo "rst_frac = $&rst_frac_fast"
  echo "supply_na = $&supply_fast"
  echo "sleep_frac = $&sleep_frac_slow"
  echo "rst_frac = $&rst_frac_slow"
  echo "supply_na = $&supply_slow"
else
  echo "powerup: run ended at $&tlast s, before the window"
end
.endc

.end
