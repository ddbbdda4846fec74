.subckt ota vdda vss in fb x vbn

* INPUT PAIR
* gm/ID 16 at L=2 (nmos typical): 0.2 uA/um at 4 uA a side
* Two fingers share one drain, which halves the drain junction on x.
* Drawn as a cross-quad: each device is two halves of two 5 um fingers around one drain, placed
* diagonally, with dummy fingers at the row ends and one between the in and fb halves of each row,
* so no in gate faces an fb gate.
xm1 nl fb tail vss sg13_hv_nmos w=20u l=2u ng=2
xm2 x in tail vss sg13_hv_nmos w=20u l=2u ng=2

* LOAD MIRROR
* gm/ID 8 at L=2 (pmos typical): 0.35 uA/um at 4 uA, Vdsat 0.18 V
* Kept at W=12 because its drain is on x. At the armed point x sits only about 0.2 V below VDDA (ff, 85 C),
* where xm4 sources 3% less than xm3 and hold settles a few mV above IN.
* Drawn as one row xm3 xm4 xm4 xm3, so x is a single 6 um drain.
xm3 nl nl vdda vdda sg13_hv_pmos w=12u l=2u ng=2
xm4 x nl vdda vdda sg13_hv_pmos w=12u l=2u ng=2

* TAIL, two bias units
* drawn together as four 10 um fingers under the pair
xm5 tail vbn vss vss sg13_hv_nmos w=20u l=3u
xm6 tail vbn vss vss sg13_hv_nmos w=20u l=3u

.ends
