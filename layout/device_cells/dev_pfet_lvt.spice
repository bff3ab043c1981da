.subckt dev_pfet_lvt d g s b
x1 d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=2
.ends
