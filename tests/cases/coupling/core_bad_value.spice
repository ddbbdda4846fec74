* core with a capacitor value that is not a number
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
Cw0 in hold 1e-16
Cw1 in fb 2.6e-16.5
.ends core
