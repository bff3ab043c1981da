current_design lazosc_counter
set_timing_derate -early 0.9500
