.subckt lazosc_sqin vdd vss en in mid

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only, minimum length
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only, minimum size

* coupling capacitor, bottom plate on xin
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, with rf the dominant pole of the self-bias loop

* header and self-biased inverter
xhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few mV of drop at the stage current
xp mid gate top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt against the nmos threshold puts the trip point at vdd/2
xn mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, 3.7 uA at the trip point

* feedback resistor, 4.6 Mohm in four legs
xrf1 gate rf1 vss sky130_fd_pr__res_high_po w=0.35 l=1150 $ narrowest poly keeps the end capacitance low
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=1150 $ same leg
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=1150 $ same leg
xrf4 rf3 mid vss sky130_fd_pr__res_high_po w=0.35 l=1150 $ same leg

* clamp
* The clamp pulls the gate to vss through rf, so after en rises the gate takes
* about 12 us (rf times the coupling capacitor, ln 2) to come back to its trip point.
xclamp mid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, mid carries no static current

* wire estimates
cwin in vss 30f $ also the bottom plate to substrate
cwgate gate vss 5f
cwmid mid vss 5f
cwtop top vss 2f
cwenb enb vss 3f
.ends
