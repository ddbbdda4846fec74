* a cell the check does not know
.subckt ota vdda vss in fb x vbn
Cw0 in fb 1e-16
.ends ota
