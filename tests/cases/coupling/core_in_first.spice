* core with in written first on every capacitor
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
Cw0 in hold 1.7e-16
Cw1 in fb 6e-17
Cw2 in x 1e-15
.ends core
