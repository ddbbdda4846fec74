.subckt ota vdda vss in fb x vbn

* INPUT PAIR
* gm/ID 16 at L=2 (nmos typical): 0.2 uA/um at 4 uA a side
* Two fingers share one drain, which halves the drain junction on x.
xm1 nl fb tail vss sg13_hv_nmos w=20u l=2u ng=2
xm2 x in tail vss sg13_hv_nmos w=20u l=2u ng=2

* LOAD MIRROR
* gm/ID 8 at L=2 (pmos typical): 0.35 uA/um at 4 uA, Vdsat 0.18 V
* Kept at W=12 because its drain is on x. At the armed point x sits only about 0.2 V below VDDA (ff, 85 C),
* where xm4 sources 3% less than xm3 and hold settles a few mV above IN.
xm3 nl nl vdda vdda sg13_hv_pmos w=12u l=2u ng=2
xm4 x nl vdda vdda sg13_hv_pmos w=12u l=2u ng=2

* TAIL, two bias units
xm5 tail vbn vss vss sg13_hv_nmos w=20u l=3u
xm6 tail vbn vss vss sg13_hv_nmos w=20u l=3u

* WIRE LOADS
* tail: 20 um of Metal1 under the pair, about 0.1 fF/um
cw_tail tail vss 2f
* nl: 20 um of Metal1 between the load gates and the fb drain
cw_nl nl vss 2f
* x: 10 um of Metal1 from the in drain to the load output
cw_x x vss 1f

.ends
