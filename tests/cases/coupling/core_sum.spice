* core, in coupled to hold and fb in both node orders, among other nets
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
X1 nl fb tail vss sg13_hv_nmos w=5u l=2u
Cw0 in hold 1.2e-16
Cw1 hold in 0.3f
Cw2 fb in 4e-17
Cw3 in fb 0.02f
Cw4 fb hold 9e-15
Cw5 in x 2e-15
Cw6 in vss 7e-15
Cw7 hold vss 5e-14
.ends core
