* SOURCE FOLLOWER
* The follower sits in its own isolbox with the p-well tied to out, so it has no body effect.

.subckt follower vdda vss hold out vbn

* FOLLOWER
* gm/ID 13 at L=3 (nmos typical): 0.2 uA/um, the sink's point, so sink mismatch maps 1:1 to out
* W*L = 120 um2 for 0.64 mV of Vt sigma
xmf vdda hold out out sg13_hv_nmos w=40u l=3u ng=2
* ISOLATION
* The device is drawn in a 13.76 um x 26.1 um isolbox with its p-well tied to out and its n-well ring
* to VDDA. Magic's extraction and signoff's LVS have no isolbox device, so the p-well junction (177 fF
* at 0.6 V and 202 fF at 1.7 V on out, kit model) is in neither view; the isolbox bench bounds its
* leakage.

* SINK, two bias units
* gm/ID 13 at L=3 (nmos typical): 0.2 uA/um, 4 uA each, Vdsat 0.15 V (0.13 V slow)
xms1 out vbn vss vss sg13_hv_nmos w=20u l=3u
xms2 out vbn vss vss sg13_hv_nmos w=20u l=3u

.ends
