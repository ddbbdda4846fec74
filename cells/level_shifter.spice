.subckt level_shifter vdda vddl vss in out outb

* INPUT COMPLEMENT ON VDDL
xmi_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u   $ lv inverter, outside the hv tables, drives one 1 fF gate
xmi_p inb in vddl vddl sg13_lv_pmos w=1u l=0.13u

* LATCH
* The pull-downs see 1.08 V of gate drive at slow against a PMOS with 3.0 V of its own, so the ratio is set at slow.
xmn_set qb in vss vss sg13_hv_nmos w=1u l=0.5u   $ 18 uA/um at L=0.5, VGS 1.08 (nmos slow), flips the latch in 15 ns at slow (extracted)
xmn_clear q inb vss vss sg13_hv_nmos w=1u l=0.5u   $ same point as xmn_set
xmp_qb qb q vdda vdda sg13_hv_pmos w=0.3u l=4u   $ 6 uA/um at L=4, VSG 2.0 (pmos slow), weak against the 1.08 V pull-downs
xmp_q q qb vdda vdda sg13_hv_pmos w=0.3u l=4u   $ same point as xmp_qb

* POWER-ON DEFAULT
* por is high while vddl is absent and pulls qb low, so out comes up high.
* With vddl present the two diode PMOS take about 1.25 V and keep the chain near 2 nA (fast, 85 C).
* With vddl absent xmp_gate is fully on and the chain pulls por up.
* xc_por lifts por with vdda during a fast ramp. At slow the chain alone leaves por at half of vdda on a 1 us ramp.
xmn_force qb por vss vss sg13_hv_nmos w=1u l=0.5u   $ 180 uA/um at L=0.5, VGS 2.0 (nmos slow), far above the latch PMOS
xmn_sense por vddl vss vss sg13_hv_nmos w=0.3u l=2u   $ 4.2 uA/um at L=2, VGS 1.08 (nmos slow), 1000x the chain current
xmp_chain1 chain1 chain1 vdda vdda sg13_hv_pmos w=0.3u l=8u   $ 83 nA/um at L=8, VSG 0.76 (pmos fast), less with body effect
xmp_chain2 chain2 chain2 chain1 vdda sg13_hv_pmos w=0.3u l=8u   $ same point as xmp_chain1
xmp_gate por vddl chain2 vdda sg13_hv_pmos w=0.3u l=8u   $ same point as xmp_chain1
xc_por vdda por cap_cmim w=4u l=4u   $ 24 fF against about 4 fF from por to vss

* OUTPUT BUFFERS
xmo_n out qb vss vss sg13_hv_nmos w=1u l=0.5u   $ 180 uA/um at L=0.5, VGS 2.0 (nmos slow), tens of fF of switch gates in a few ns
xmo_p out qb vdda vdda sg13_hv_pmos w=2u l=0.5u   $ 50 uA/um at L=0.5, VSG 2.0 (pmos slow), twice the NMOS width
xmob_n outb q vss vss sg13_hv_nmos w=1u l=0.5u   $ same point as xmo_n
xmob_p outb q vdda vdda sg13_hv_pmos w=2u l=0.5u   $ same point as xmo_p

.ends
