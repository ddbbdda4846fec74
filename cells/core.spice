* PEAK-HOLD CORE
* fb and hold stay separate pins so the loop bench can break the loop at the OTA input.

.subckt core vdda vss ibias vbase in fb hold out sleep sleepb rst flag flagb

* BIAS
xbias vdda vss ibias sleep sleepb vbn bias

* HOLD PATH
xota vdda vss in fb x vbn ota
xrect vdda vss x hold rectifier
xcap hold vss holdcap
xreset hold vbase rst vss reset_switch

* PEAK FLAG
xflag vdda vss x vbn sleep rst flag flagb peak_flag

* READOUT
xfollower vdda vss hold out vbn follower

.ends
