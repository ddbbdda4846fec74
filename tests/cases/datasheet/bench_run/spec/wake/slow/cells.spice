* The cells of bench wake
* analog, extracted by Magic
.subckt analog vdda vddl vss ibias vbase in out sleep_in rst_in
.ends
* sg13g2_inv_1 from the kit
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
