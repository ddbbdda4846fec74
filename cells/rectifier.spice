.subckt rectifier vdda vss x hold

* RECTIFYING MIRROR, 1:1
* pmos slow, L=2: 2.9 uA/um at Vsg 1.35 V, so 4.4 uA of charging current leaves x above 1.65 V at 3.0 V
* W is only 1.5 um because the off current at Vgs = 0 sets the bleed and the gates load x:
* 3 pA at hold 1.3 V (ff, 85 C), about half of it gate-induced drain leakage.
* xm1 and xm2 share their source, with xm3 beside them in the same orientation.
xm1 x x vdda vdda sg13_hv_pmos w=1.5u l=2u
xm2 hold x vdda vdda sg13_hv_pmos w=1.5u l=2u

* LEAKAGE BLEED
* off replica of xm2, gate at VDDA, mirrored 1:5 out of hold
* The replica drain sits near VSS, so it leaks about 5 times more than xm2 at hold 1.3 V (ff, 85 C).
* With the 1:5 mirror the bleed is 73 pA, 24 times the output's off current. This pulls x about 0.2 V
* below VDDA while armed, so the OTA load stays near saturation and hold cannot creep far above IN.
* A larger ratio breaks the droop limit on a 1 V capture at ff.
xm3 nb vdda vdda vdda sg13_hv_pmos w=1.5u l=2u
* L=8 NMOS: 0.55 pA off current at ff 85 C, well under the replica current
* drawn as a column of eight, dummies at both ends and xm4 fourth of the six
xm4 nb nb vss vss sg13_hv_nmos w=1u l=8u
xm5 hold nb vss vss sg13_hv_nmos w=1u l=8u
xm6 hold nb vss vss sg13_hv_nmos w=1u l=8u
xm7 hold nb vss vss sg13_hv_nmos w=1u l=8u
xm8 hold nb vss vss sg13_hv_nmos w=1u l=8u
xm9 hold nb vss vss sg13_hv_nmos w=1u l=8u

.ends
