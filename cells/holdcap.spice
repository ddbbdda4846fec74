* HOLD CAPACITOR
* 4 x 4 array of 125 fF cap_cmim units inside a ring of 20 dummies
* Top plate (PLUS, TopMetal1) on hold, so the bottom plate (MINUS, Metal5), which faces the substrate, sits on VSS.

.subckt holdcap hold vss

* active units, 9.1 um square: 1.5 fF/um2 * 82.8 um2 + 40 aF/um * 36.4 um = 125.7 fF each
xc1 hold vss cap_cmim w=9.1u l=9.1u
xc2 hold vss cap_cmim w=9.1u l=9.1u
xc3 hold vss cap_cmim w=9.1u l=9.1u
xc4 hold vss cap_cmim w=9.1u l=9.1u
xc5 hold vss cap_cmim w=9.1u l=9.1u
xc6 hold vss cap_cmim w=9.1u l=9.1u
xc7 hold vss cap_cmim w=9.1u l=9.1u
xc8 hold vss cap_cmim w=9.1u l=9.1u
xc9 hold vss cap_cmim w=9.1u l=9.1u
xc10 hold vss cap_cmim w=9.1u l=9.1u
xc11 hold vss cap_cmim w=9.1u l=9.1u
xc12 hold vss cap_cmim w=9.1u l=9.1u
xc13 hold vss cap_cmim w=9.1u l=9.1u
xc14 hold vss cap_cmim w=9.1u l=9.1u
xc15 hold vss cap_cmim w=9.1u l=9.1u
xc16 hold vss cap_cmim w=9.1u l=9.1u

* dummy ring, both plates on VSS
xd1 vss vss cap_cmim w=9.1u l=9.1u
xd2 vss vss cap_cmim w=9.1u l=9.1u
xd3 vss vss cap_cmim w=9.1u l=9.1u
xd4 vss vss cap_cmim w=9.1u l=9.1u
xd5 vss vss cap_cmim w=9.1u l=9.1u
xd6 vss vss cap_cmim w=9.1u l=9.1u
xd7 vss vss cap_cmim w=9.1u l=9.1u
xd8 vss vss cap_cmim w=9.1u l=9.1u
xd9 vss vss cap_cmim w=9.1u l=9.1u
xd10 vss vss cap_cmim w=9.1u l=9.1u
xd11 vss vss cap_cmim w=9.1u l=9.1u
xd12 vss vss cap_cmim w=9.1u l=9.1u
xd13 vss vss cap_cmim w=9.1u l=9.1u
xd14 vss vss cap_cmim w=9.1u l=9.1u
xd15 vss vss cap_cmim w=9.1u l=9.1u
xd16 vss vss cap_cmim w=9.1u l=9.1u
xd17 vss vss cap_cmim w=9.1u l=9.1u
xd18 vss vss cap_cmim w=9.1u l=9.1u
xd19 vss vss cap_cmim w=9.1u l=9.1u
xd20 vss vss cap_cmim w=9.1u l=9.1u

.ends
