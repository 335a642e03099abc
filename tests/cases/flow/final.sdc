current_design kasor_search
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty 0.2000 clk
set_input_delay 0.2000 -clock [get_clocks {clk}] -min -add_delay [get_ports {sign}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {sign}]
set_load -pin_load 0.0100 [get_ports {cal_done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
