.subckt lazosc_amp vdd vss vbn vbp settle xin xout

* top limiter
* devices written finger by finger as drawn, because the model bins follow the finger width
xtop1 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twelve fingers, 1.5 times the core current or more, so it stays in its linear region
xtop2 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop3 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop4 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop5 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop6 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop7 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop8 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop9 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop10 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop11 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger
xtop12 vtop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same finger

* inverter
* the pmos is low-threshold because a regular one needs about 1.1 V of gate drive at this
* current, which leaves the bottom limiter no headroom at ss_cold
xinvp1 xout xin vtop vtop sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 50 um in all, narrow, so that its larger Vsg leaves swing room under the top rail
xinvp2 xout xin vtop vtop sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvp3 xout xin vtop vtop sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvp4 xout xin vtop vtop sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn1 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ reference unit density, so gm follows the poly resistor
xinvn2 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn3 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn4 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn5 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn6 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn7 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn8 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn9 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn10 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn11 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger
xinvn12 xout xin vbot vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same finger

* bottom limiter
xbot1 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eighteen reference unit fingers, 10.5 uA, for the gm that C2t at four times C1t needs at ss_cold after extraction
xbot2 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot3 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot4 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot5 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot6 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot7 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot8 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot9 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot10 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot11 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot12 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot13 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot14 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot15 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot16 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot17 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xbot18 vbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger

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
xc1a xin vss sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35 $ 3.7 pF in four units, trimmed by the 0.22 pF that the extraction finds on xin, 6 pF in all
xc1b xin vss sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35 $ same unit
xc1c xin vss sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35 $ same unit
xc1d xin vss sky130_fd_pr__cap_mim_m3_1 w=21.35 l=21.35 $ same unit
xc2a xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ 21.7 pF in sixteen units, trimmed by the 1.06 pF that the extraction finds on xout, 24 pF in all
xc2b xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2c xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2d xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2e xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2f xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2g xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2h xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2i xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2j xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2k xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2l xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2m xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2n xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2o xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit
xc2p xout vss sky130_fd_pr__cap_mim_m3_1 w=25.865 l=25.865 $ same unit

* settle switch
* xin sits 1 V to 1.5 V above vss, where an nmos switch with its body on vss barely conducts,
* so the switch is a pmos driven through an inverter
xsetp settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xsetn settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xsettle xin settle_b xout vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 kohm or less when on, a few fF when off

.ends
