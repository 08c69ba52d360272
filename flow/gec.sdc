current_design gec

set clk_period 50.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay [expr {$clk_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay [expr {$clk_period * $io_share}] -clock clk [get_ports rst_n]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
