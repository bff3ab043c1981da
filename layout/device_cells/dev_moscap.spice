.subckt dev_moscap g b
x1 b g b b sky130_fd_pr__nfet_01v8 w=50 l=20
.ends
