.subckt dev_mim top bot
x1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x2 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x3 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x4 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
