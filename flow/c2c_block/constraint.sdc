current_design c2c_block

set clk_period 2.0

create_clock -name clk -period $clk_period [get_ports CLK]

set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports {A* RESET_N}]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
