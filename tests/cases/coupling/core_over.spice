* core just over the limit: 0.3 fF to hold and 0.21 fF to fb
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
Cw0 hold in 3e-16
Cw1 in fb 2.1e-16
Cw2 in vss 7e-15
.ends core
