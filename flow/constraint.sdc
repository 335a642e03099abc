current_design kasor_search

# Clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
set inputs [list [get_ports rst_n] [get_ports sign]]
set outputs [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
