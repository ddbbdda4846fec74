* PEAK-HOLD CORE
* fb and hold stay separate pins so the loop bench can break the loop at the OTA input.

.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst

* BIAS
xbias vdda vss ibias sleep sleepb vbn bias

* HOLD PATH
xota vdda vss in fb x vbn ota
xrect vdda vss x hold rectifier
xcap hold vss holdcap
xreset hold vbase rst vss reset_switch

* READOUT
xfollower vdda vss hold out vbn follower

* WIRE LOADS
* x: 25 um of Metal1/Metal2 between OTA load and rectifier gates, about 0.1 fF/um
cw_x x vss 2.5f
* vbn: 120 um of Metal2 to the tail and sink units, about 0.1 fF/um
cw_vbn vbn vss 12f
* in: 40 um from the pin to the pair
cw_in in vss 4f
* out: 60 um from the follower to the pin, Metal2/Metal3
cw_out out vss 6f
* vbase: 30 um to the reset switch
cw_vbase vbase vss 3f

.ends
