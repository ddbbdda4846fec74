* Two small cells for the netlist readers, with known sums
.subckt core vdda vss in fb hold out
X1 hold vss cap_cmim l=9.1u w=9.1u
X2 vss hold cap_cmim l=9.1u w=9.1u
X3 vss vss cap_cmim l=9.1u w=9.1u
X4 hold fb vdda vdda sg13_hv_pmos w=1.5u l=2u
X5 out hold vdda out sg13_hv_nmos w=20u
+ l=3u
C1 in hold 2f
C2 hold in 3e-15
C3 fb in 1.5f
C4 in vss 10f
C5 hold vss 50f
C6 vss fb 6e-15
C7 hold fb 4f
C8 out hold 0.014p
.ends core

.subckt analog vdda vss in out
X1 hold vss cap_cmim l=9.1u w=9.1u
Cw1 hold in 7.48e-15
Cw2 in vss 1e-14
.ends analog
