.subckt dev_guard d g s b vdd
x1 d g s b sky130_fd_pr__nfet_01v8 w=20 l=1
.ends
