* BIAS WITH POWER-DOWN
* vbn is a plain diode node with no self-biased loop, so start-up is only the charging of vbn.

.subckt bias vdda vss ibias sleep sleepb vbn

* DIODE, one bias unit
* gm/ID 13 at L=3 (nmos typical): 0.2 uA/um at 4 uA, Vgs 0.67 V
xmd vbn vbn vss vss sg13_hv_nmos w=20u l=3u

* POWER-DOWN
* series switch, on with 2.6 V of gate drive: under 10 mV drop at 4 uA
* L=1 keeps its off current at 3.3 V of Vds in the pA range at 85 C
xmsw ibias sleepb vbn vss sg13_hv_nmos w=2u l=1u
* pull-down, holds vbn at VSS so the tail and sink units are off
xmpd vbn sleep vss vss sg13_hv_nmos w=1u l=1u

.ends
