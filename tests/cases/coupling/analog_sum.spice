* analog, where fb and hold are one net
.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in
X0 out hold vdda out sg13_hv_nmos w=20u l=3u
X1 xcore_x in xcore_xota_tail vss sg13_hv_nmos w=5u l=2u
Cw0 hold in 1.5e-16
Cw1 in xcore_x 1e-15
Cw2 in vss 1.2e-14
Cw3 hold vss 6e-14
.ends analog
