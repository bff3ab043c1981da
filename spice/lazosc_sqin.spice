.subckt lazosc_sqin vdd vss en in mid

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only, minimum length
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum size

* coupling capacitor, bottom plate on xin
xcc1 gate in sky130_fd_pr__cap_mim_m3_1 w=38.1 l=38.1 $ 11.6 pF in four units, with rf the dominant pole of the self-bias loop, large against the sidewall capacitance along rf so the loop keeps its phase margin
xcc2 gate in sky130_fd_pr__cap_mim_m3_1 w=38.1 l=38.1 $ same unit
xcc3 gate in sky130_fd_pr__cap_mim_m3_1 w=38.1 l=38.1 $ same unit
xcc4 gate in sky130_fd_pr__cap_mim_m3_1 w=38.1 l=38.1 $ same unit

* header and self-biased inverter
xhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV of drop at the stage current
xp mid gate top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt against the nmos threshold puts the trip point at vdd/2
xn mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, 3.7 uA at the trip point

* feedback resistor, 4.6 Mohm in twenty bars
xrf1 gate rf1 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ narrowest poly keeps the end capacitance low
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf16 rf15 rf16 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf17 rf16 rf17 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf18 rf17 rf18 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf19 rf18 rf19 vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar
xrf20 rf19 mid vss sky130_fd_pr__res_high_po w=0.35 l=230 $ same bar

* clamp
* The clamp pulls the gate to vss through rf, so after en rises the gate takes
* about 12 us (rf times the coupling capacitor, ln 2) to come back to its trip point.
xclamp mid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, mid carries no static current
.ends
