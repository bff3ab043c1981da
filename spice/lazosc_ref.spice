.subckt lazosc_ref vdd vss en vbn vbp settle

* beta multiplier, K = 8
xunit vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit finger copied by the bottom limiter, 40 um2 to halve its mismatch
* the K device is eight unit fingers round the unit in a common centroid, written finger by finger
* because the model bins follow the finger width
xwide1 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit finger
xwide2 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide3 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide4 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide5 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide6 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide7 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xwide8 vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same finger
xres1 nr nr_bend vss sky130_fd_pr__res_high_po w=0.69 l=132.5 $ 70 mV at 0.6 uA across both bars
xres2 nr_bend vss vss sky130_fd_pr__res_high_po w=0.69 l=132.5 $ equal to the first bar
xmirror1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w = 16 um, l = 8 um in four fingers, because its mismatch goes straight into the vbn current
xmirror2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger
xmirror3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger
xmirror4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger
xdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ interdigitated with the mirror
xdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger
xdiode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger
xdiode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same finger

* enable
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xoffn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the mirror when disabled
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the diode when disabled

* start-up kick
xkick vbp kb kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, to keep the kick weak
xkicken kick en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, to keep the kick weak

* start-up release
xsense sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ an eighth of the unit
xsensegate sensep kb sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xsensediode sensep sensep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input
xsensecopy started sensep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one to one with the mirror input
xstartcap started vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ sets the release delay
xstartclear started en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xstarthold started kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch feedback, weak
xstartp kb started vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xstartn kb started vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low

* settle flag
xflagcopy flaga vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, so its channel charge barely kicks vbp when the flag latches
xflaggate flagn kb flaga vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xflagcap flagn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ sets the flag about 2.5 us after the release
xflagclear flagn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xflaghold flagn settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch feedback, weak
xflagp settle flagn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the switch gate in the amplifier
xflagn settle flagn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the switch gate in the amplifier

.ends
