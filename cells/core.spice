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

.ends
