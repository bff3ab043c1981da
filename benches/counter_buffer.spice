* counter input buffer, sky130_fd_sc_hd__clkbuf_1 transistors with junction areas
.subckt counter_buffer a vgnd vpwr x
x0 vgnd a inner vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
x1 x inner vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
x2 x inner vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
x3 vpwr a inner vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
.ends
