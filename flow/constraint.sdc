current_design sequencer

set clk_period 50.0
set port_delay [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# SYNCHRONOUS PORTS
set_input_delay -max $port_delay -clock clk [get_ports {wake clear}]
set_input_delay -min 0.0 -clock clk [get_ports {wake clear}]
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS RESET
# rst_n has no relation to clk. Its spread over the registers is bounded in place of
# recovery and removal checks, and its hold check is dropped.
set_max_delay $port_delay -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
