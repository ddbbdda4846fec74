* SOURCE FOLLOWER
* The follower sits in its own isolbox with the p-well tied to out, so it has no body effect.

.subckt follower vdda vss hold out vbn

* FOLLOWER
* gm/ID 13 at L=3 (nmos typical): 0.2 uA/um, the sink's point, so sink mismatch maps 1:1 to out
* W*L = 120 um2 for 0.64 mV of Vt sigma
xmf vdda hold out out sg13_hv_nmos w=40u l=3u ng=2
* ISOLATION
* The p-well of the 26 um x 14 um isolbox is tied to out and its n-well to VDDA. The kit's isolbox
* diode stopped every clocked whole-circuit transient (its series-resistance nodes carry no charge),
* so the schematic carries the p-well junction as its capacitance from the kit's dincaparea values:
* 0.97 fF/um2 over 284 um2 and 0.44 fF/um over 72 um, about 0.2 pF at 2 V of reverse bias.
cw_isolbox out vdda 200f

* SINK, two bias units
* gm/ID 13 at L=3 (nmos typical): 0.2 uA/um, 4 uA each, Vdsat 0.15 V (0.13 V slow)
xms1 out vbn vss vss sg13_hv_nmos w=20u l=3u
xms2 out vbn vss vss sg13_hv_nmos w=20u l=3u

* WIRE LOADS
* out: 25 um of Metal1 joining source, well tie and sink drains, about 0.1 fF/um
cw_out out vss 2.5f
* vbn: 15 um of Metal1 between the sink gates
cw_vbn vbn vss 1.5f

.ends
