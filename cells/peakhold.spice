* PEAKHOLD MACRO TOP
* Analog path and the sequencer's gate netlist. The netlist is built by make (build/rtl/sequencer.spice)
* and included by the whole-circuit benches next to this file.

.subckt peakhold vdda vddl vss ibias vbase in out clk rst_n wake clear ready peak

* SEQUENCER
xsequencer vddl vss clk rst_n wake clear pf ready peak sleep_l rst_l sequencer

* ANALOG PATH
xanalog vdda vddl vss ibias vbase in out sleep_l rst_l pf analog

* WIRE LOADS
* sleep_l and rst_l: 150 um of Metal2 from the logic to the shifters
cw_sleep_l sleep_l vss 15f
cw_rst_l rst_l vss 15f
* pf: the same run back to the logic
cw_pf pf vss 15f

.ends
