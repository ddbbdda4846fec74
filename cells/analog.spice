* ANALOG TOP
* Core, the two control shifters and the fb strap that closes the peak-detect loop.

.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in

* CONTROL SHIFTERS
xshift_sleep vdda vddl vss sleep_in sleep sleepb level_shifter
xshift_rst vdda vddl vss rst_in rst rstb level_shifter

* CORE
* fb and hold on one net: the strap is drawn in this cell, not in a SPICE parent
xcore vdda vss ibias vbase in hold hold out sleep sleepb rst core

* WIRE LOADS
* sleep and sleepb: 80 um of Metal2 to the bias switches
cw_sleep sleep vss 8f
cw_sleepb sleepb vss 8f
* rst: 60 um of Metal2 to the reset switch
cw_rst rst vss 6f
* fb strap: 30 um of Metal2
cw_strap hold vss 3f

.ends
