current_design sequencer

set clk_period 50.0
set port_delay [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# SYNCHRONISED INPUTS AND REGISTERED OUTPUTS
# wake, clear and pf are asynchronous, each into its own two-flop synchroniser. They are given
# the same port delay as a synchronous input so that the first stage is still timed.
set_input_delay -max $port_delay -clock clk [get_ports {wake clear pf}]
set_input_delay -min 0.0 -clock clk [get_ports {wake clear pf}]
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS RESET
# rst_n has no relation to clk. Its spread over the registers is bounded in place of
# recovery and removal checks, and its hold check is dropped.
set_max_delay $port_delay -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
