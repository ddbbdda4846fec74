* linearity: held value against input peak, 20 mV to 1 V pulses with 1 us peaking

.include benches/include/fixture.spice

.param trelease = 1.1u
.param tpk = 1u
* one capture every 5.5 us: the sample 2.5 us after the peak, where the ADC reads (IN within 0.7 %
* of the pulse), then reset closed for 0.5 us, so IN is within 0.12 % when reset opens again
.param tcycle = 5.5u
.param t1 = 1.6u
.param t2 = {t1 + tcycle} t3 = {t1 + 2 * tcycle} t4 = {t1 + 3 * tcycle} t5 = {t1 + 4 * tcycle}
.param t6 = {t1 + 5 * tcycle} t7 = {t1 + 6 * tcycle} t8 = {t1 + 7 * tcycle}
.param a1 = 0.02 a2 = 0.05 a3 = 0.1 a4 = 0.2 a5 = 0.4 a6 = 0.6 a7 = 0.8 a8 = 1.0
.param tsample = {tpk + 2.5u}
.param treset = {tsample + 0.1u}
.param twidth = 0.5u
.csparam first = {t1} cycle = {tcycle} sample_delay = {tsample}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias_src ibias_mirror
vibias ibias_src ibias 0

* CONTROLS, 1 ns edges through 200 Ohm
* The macro starts awake with reset closed. Asleep, the unbiased loop leaves x, nl and tail without
* a defined level, and at the slow corner the operating point then failed.
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {trelease} {vddl} {trelease + 1n} 0
+ {t1 + treset} 0 {t1 + treset + 1n} {vddl} {t1 + treset + twidth} {vddl} {t1 + treset + twidth + 1n} 0
+ {t2 + treset} 0 {t2 + treset + 1n} {vddl} {t2 + treset + twidth} {vddl} {t2 + treset + twidth + 1n} 0
+ {t3 + treset} 0 {t3 + treset + 1n} {vddl} {t3 + treset + twidth} {vddl} {t3 + treset + twidth + 1n} 0
+ {t4 + treset} 0 {t4 + treset + 1n} {vddl} {t4 + treset + twidth} {vddl} {t4 + treset + twidth + 1n} 0
+ {t5 + treset} 0 {t5 + treset + 1n} {vddl} {t5 + treset + twidth} {vddl} {t5 + treset + twidth + 1n} 0
+ {t6 + treset} 0 {t6 + treset + 1n} {vddl} {t6 + treset + twidth} {vddl} {t6 + treset + twidth + 1n} 0
+ {t7 + treset} 0 {t7 + treset + 1n} {vddl} {t7 + treset + twidth} {vddl} {t7 + treset + twidth + 1n} 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + a1 * shaped(time, t1, tpk) + a2 * shaped(time, t2, tpk)
+ + a3 * shaped(time, t3, tpk) + a4 * shaped(time, t4, tpk) + a5 * shaped(time, t5, tpk)
+ + a6 * shaped(time, t6, tpk) + a7 * shaped(time, t7, tpk) + a8 * shaped(time, t8, tpk)
rin in_src in 2k

* MACRO AND ADC
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(out) v(xdut.hold)
* The 5 ns step cap keeps the sampled input maximum within 20 uV of the true peak.
tran 5n 45.6u 0 5n

set wr_singlescale
set wr_vecnames
wrdata linearity_waves.txt v(in) v(out) v(xdut.hold)

* capture schedule for linearity_post.py: amplitude in mV, pulse start and sample time in us
compose amplitude values 20 50 100 200 400 600 800 1000
let k = 0
while k < 8
  let start = (first + cycle * k) * 1e6
  let sample = start + sample_delay * 1e6
  let a = amplitude[k]
  echo "capture $&a $&start $&sample"
  let k = k + 1
end
.endc

.end
