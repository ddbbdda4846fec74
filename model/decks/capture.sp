* AMPLITUDE SET
* 50 mV to 1 V pulses with 1 us peaking through 2 kOhm, one capture every 5.5 us, sampled 1.2 us
* after the peak and reset 4.5 us after the start. The DUT comes from dut_*.sp.

.param tpk = 1u
.param tcycle = 5.5u
.param t1 = 1.6u
.param t2 = {t1 + tcycle} t3 = {t1 + 2 * tcycle} t4 = {t1 + 3 * tcycle} t5 = {t1 + 4 * tcycle}
.param t6 = {t1 + 5 * tcycle} t7 = {t1 + 6 * tcycle}
.param a1 = 0.05 a2 = 0.1 a3 = 0.2 a4 = 0.4 a5 = 0.6 a6 = 0.8 a7 = 1.0
.param trelease = 1.1u treset = 4.5u twidth = 0.5u

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3

* controls at VDDL through 200 Ohm, awake, reset released at 1.1 us and pulsed after each capture
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} {trelease} {vddl} {trelease + 1n} 0
+ {t1 + treset} 0 {t1 + treset + 1n} {vddl} {t1 + treset + twidth} {vddl} {t1 + treset + twidth + 1n} 0
+ {t2 + treset} 0 {t2 + treset + 1n} {vddl} {t2 + treset + twidth} {vddl} {t2 + treset + twidth + 1n} 0
+ {t3 + treset} 0 {t3 + treset + 1n} {vddl} {t3 + treset + twidth} {vddl} {t3 + treset + twidth + 1n} 0
+ {t4 + treset} 0 {t4 + treset + 1n} {vddl} {t4 + treset + twidth} {vddl} {t4 + treset + twidth + 1n} 0
+ {t5 + treset} 0 {t5 + treset + 1n} {vddl} {t5 + treset + twidth} {vddl} {t5 + treset + twidth + 1n} 0
+ {t6 + treset} 0 {t6 + treset + 1n} {vddl} {t6 + treset + twidth} {vddl} {t6 + treset + twidth + 1n} 0)
rrst rst_src rst_in 200

bpulse in_src 0 v = 1.3 + a1 * shaped(time, t1, tpk) + a2 * shaped(time, t2, tpk)
+ + a3 * shaped(time, t3, tpk) + a4 * shaped(time, t4, tpk) + a5 * shaped(time, t5, tpk)
+ + a6 * shaped(time, t6, tpk) + a7 * shaped(time, t7, tpk)
rin in_src in 2k

xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(out)
tran 5n 40.1u 0 5n
set wr_singlescale
set wr_vecnames
wrdata capture_waves.txt v(in) v(out)
.endc
