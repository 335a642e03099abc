current_design kasor_search

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
# sign, track and rst_n are asynchronous and each enters a two-flop synchroniser, so these delays only
# bound the path into the synchroniser.
set inputs [get_ports {rst_n sign track}]
set outputs [all_outputs]
set_input_transition 0.2 [all_inputs]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_load 0.01 $outputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
