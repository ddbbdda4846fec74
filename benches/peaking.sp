* peaking: 500 mV pulse held after 1 us and after 0.5 us peaking

.include benches/include/fixture.spice

.param amp = 0.5
.param t_first = 3u t_second = 9u
* each capture read 2.5 us after its input peak, where the ADC reads
.param read_first = {t_first + 1u + 2.5u} read_second = {t_second + 0.5u + 2.5u}
.csparam read_first = {read_first} read_second = {read_second} t_first = {t_first} t_second = {t_second}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vbase vbase 0 1.3
xibias ibias ibias_mirror

* CONTROLS at VDDL through 200 Ohm: awake throughout, reset released at 2 us and pulsed between captures
vsleep sleep_src 0 0
rsleep sleep_src sleep_in 200
vrst rst_src 0 pwl(0 {vddl} 2u {vddl} 2.001u 0 7u 0 7.001u {vddl} 8u {vddl} 8.001u 0)
rrst rst_src rst_in 200

* SHAPED INPUT through 2 kOhm
bpulse in_src 0 v = 1.3 + amp * shaped(time, t_first, 1u) + amp * shaped(time, t_second, 0.5u)
rin in_src in 2k

* MACRO AND LOAD
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in pf analog
* pf into the sequencer's input
cpf pf 0 5f
xadc out 0 adc_load

.control
set num_threads=1
save v(in) v(xdut.hold)
tran 2n 12.2u 0 10n

meas tran peak_long max v(in) from=$&t_first to=$&read_first
meas tran held_long find v(xdut.hold) at=$&read_first
meas tran peak_short max v(in) from=$&t_second to=$&read_second
meas tran held_short find v(xdut.hold) at=$&read_second

let shift = abs(held_short - held_long) * 1000
let error_long = (held_long - peak_long) * 1000
let error_short = (held_short - peak_short) * 1000
echo "shift_mv = $&shift"
echo "capture error at hold, 1 us and 0.5 us peaking (mV): $&error_long $&error_short"
.endc

.end
