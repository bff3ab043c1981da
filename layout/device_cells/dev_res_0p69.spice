.subckt dev_res_0p69 a b sub
x1 a b sub sky130_fd_pr__res_high_po w=0.69 l=265
.ends
