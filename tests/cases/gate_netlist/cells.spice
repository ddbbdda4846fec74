* Pin orders as in the kit's sg13g2_stdcell.spice, with stand-in bodies.

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends

.subckt sg13g2_nand2b_1 Y A_N
+ B VDD VSS
XN0 Y B net1 VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 net1 nb VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN2 nb A_N VSS VSS sg13_lv_nmos w=420.00n l=130.00n
XP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y nb VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP2 nb A_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
