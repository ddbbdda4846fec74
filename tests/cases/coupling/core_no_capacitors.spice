* core extracted without wiring capacitance
.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst
X0 x in tail vss sg13_hv_nmos w=5u l=2u
X1 nl fb tail vss sg13_hv_nmos w=5u l=2u
.ends core
