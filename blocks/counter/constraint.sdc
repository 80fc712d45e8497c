current_design counter

set clock_period 5.0
set io_share 0.2

create_clock -name clock -period $clock_period [get_ports clk]

# the kit's reference slew on every input, the clock port included, so that no timing starts from an ideal edge
set_input_transition 0.0966 [all_inputs]

set_input_delay [expr {$clock_period * $io_share}] -clock clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_share}] -clock clock [all_outputs]
