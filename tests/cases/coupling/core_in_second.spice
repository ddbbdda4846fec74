* core with in written second on every capacitor
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
Cw0 hold in 1.7e-16
Cw1 fb in 6e-17
Cw2 x in 1e-15
.ends core
