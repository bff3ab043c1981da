current_design lazosc_counter
create_clock -name clk_ref -period 1000.0000 [get_ports {clk_ref}]
set_load -pin_load 0.0100 [get_ports {sdo}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
