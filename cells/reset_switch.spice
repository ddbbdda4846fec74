.subckt reset_switch hold vbase rst vss

* gm/ID 6 at L=1 (nmos slow): 7.4 uA/um at Vds 1 V, so about 15 kOhm on at slow with
* 1.7 V of gate drive less body effect, 30 ns with the 2 pF array.
* The small gate keeps the turn-off charge near 1 fC.
xm1 hold rst vbase vss sg13_hv_nmos w=1u l=1u

.ends
