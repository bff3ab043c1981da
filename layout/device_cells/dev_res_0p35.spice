.subckt dev_res_0p35 a b sub
x1 a b sub sky130_fd_pr__res_high_po w=0.35 l=400
.ends
