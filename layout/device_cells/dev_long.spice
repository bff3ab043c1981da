.subckt dev_long d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=16
.ends
