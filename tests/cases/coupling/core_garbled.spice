* core with a capacitor line cut short
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
Cw0 in hold 1e-16
Cw1 in fb
Cw2 in vss 7e-15
.ends core
