* ANALOG TOP
* Core, the two control shifters and the fb strap that closes the peak-detect loop.

.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in pf

* CONTROL SHIFTERS
xshift_sleep vdda vddl vss sleep_in sleep sleepb level_shifter
xshift_rst vdda vddl vss rst_in rst rstb level_shifter

* CORE
* fb and hold on one net: the strap is drawn in this cell, not in a SPICE parent
xcore vdda vss ibias vbase in hold hold out sleep sleepb rst flag flagb core

* PEAK FLAG TO VDDL
xshift_flag vdda vddl vss flag flagb pf level_shifter_down

.ends
