current_design lazosc_counter
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0300 [get_lib_cells {sky130_fd_sc_hd__buf_1}]
