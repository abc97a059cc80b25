current_design readout

set period 20.0
create_clock -name clk -period $period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
