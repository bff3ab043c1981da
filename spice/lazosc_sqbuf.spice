.subckt lazosc_sqbuf vdd vss en mid clk

* second stage, a copy of the first with its header held on
xhead top vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drop of the first-stage header
xp mid2 mid top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same device as the first stage, for the same trip point
xn mid2 mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same device as the first stage

* edge sharpening
xp3 sharp mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to limit the idle current while mid2 rests at its trip point
xn3 sharp mid2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same length as the pmos

* gate with enable
xpa gated sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand pull-up
xpb gated en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nand pull-up
xna gated sharp stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series stack
xnb stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the series stack

* output driver
xpo clk gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ sub-ns edges into the counter input and its wire
xno clk gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced against the pmos
.ends
