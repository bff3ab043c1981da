.subckt dev_nfet d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends
