* The cells of bench feedthrough
* analog, extracted by Magic
.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in
.ends
