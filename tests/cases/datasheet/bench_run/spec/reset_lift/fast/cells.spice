* The cells of bench reset_lift
* analog, extracted by Magic
.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in
.ends
