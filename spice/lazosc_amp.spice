.subckt lazosc_amp vdd vss vbn vbp settle xin xout

* top limiter
xtop vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 1.3 times the core current, so it stays in its linear region

* inverter
* the pmos is low-threshold because a regular one needs about 1.1 V of gate drive at this
* current, which leaves the bottom limiter no headroom at ss_cold
xinvp xout xin vtop vtop sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ narrow, so that its larger Vsg leaves swing room under the top rail
xinvn xout xin vbot vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ reference unit density, so gm follows the poly resistor

* bottom limiter
xbot vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ sixteen reference unit fingers, 9.6 uA, for the gm that C2t at four times C1t needs at ss_cold

* rail bypass
* each rail is bypassed to the supply it is far from, so that both capacitors stay in inversion
xcaptop vss vtop vss vss sky130_fd_pr__nfet_01v8 w=910 l=20 ad=263.9 as=263.9 pd=1820.58 ps=1820.58 $ 140 pF, about a tenth of the source resistance at 3.6 MHz
xcapbot vdd vbot vdd vdd sky130_fd_pr__pfet_01v8_lvt w=990 l=20 ad=287.1 as=287.1 pd=1980.58 ps=1980.58 $ 130 pF or more with only 1.05 V across it at ff_hot

* feedback resistor, 2.4 Mohm
xrf1 xout rf1 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 2 Mohm or more at res low
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ same leg
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ same leg
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ same leg
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=400 $ same leg
xrf6 rf5 xin vss sky130_fd_pr__res_high_po w=0.35 l=400 $ same leg

* load capacitors
* C2t is four times C1t, with the series load kept at 4.8 pF, so that the swing at xout stays
* 0.1 V or more inside the virtual rails. The series load is 4.8 pF rather than 5.25 pF, because
* the negative resistance at ss_cold falls under 1.5 kohm at 5.25 pF.
xc1a xin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 3.9 pF in four units, 6 pF in all at xin with pin, squarer and gates
xc1b xin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same unit
xc1c xin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same unit
xc1d xin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ same unit
xc2a xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 22.8 pF in sixteen units, 24 pF in all at xout
xc2b xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2c xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2d xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2e xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2f xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2g xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2h xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2i xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2j xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2k xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2l xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2m xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2n xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2o xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit
xc2p xout vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ same unit

* settle switch
* xin sits 1 V to 1.5 V above vss, where an nmos switch with its body on vss barely conducts,
* so the switch is a pmos driven through an inverter
xsetp settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xsetn settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xsettle xin settle_b xout vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 kohm or less when on, a few fF when off

.ends
