* BENCH FIXTURE
* Shared by the benches. Nothing here is part of the macro.

* fourth-order semi-Gaussian shape, unit peak at t0 + tp
.func shaped(t, t0, tp) = {pow(max(t - t0, 0) / tp, 4) * exp(4 * (1 - max(t - t0, 0) / tp))}

* bias reference: a PMOS mirror on its own 3.3 V rail sources IBIAS
* mm_ok=0 keeps the bench out of the mismatch draw
.subckt ibias_mirror iout
vref vref 0 3.3
iref dref 0 4u
xmref dref dref vref vref sg13_hv_pmos w=20u l=4u mm_ok=0
xmout iout dref vref vref sg13_hv_pmos w=20u l=4u mm_ok=0
* reference line to the macro, about 1 mm of Metal2
cline iout 0 100f
.ends

* channel ADC input: 2 pF of cap_cmim (36.5 um square)
.subckt adc_load out vss
xc out vss cap_cmim w=36.5u l=36.5u
.ends
