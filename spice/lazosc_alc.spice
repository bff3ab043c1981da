.subckt lazosc_alc vdd vss en xin vbn vbc ok

* bias
xbias pd vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of the reference unit's current
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input
xtail1 tail pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four copies, 0.55 uA of tail, which sets the loop gain
xtail2 tail pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger
xtail3 tail pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger
xtail4 tail pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger

* peak detector
xpeak vdd xin vpk vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on xin, twice the current density of the replica
xpeaksink vpk vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 nA, 8 mV of droop in a cycle
xhold vpk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF hold

* mean of xin
* the regular-threshold peak follower against the low-threshold replica gives 0.11 V of offset that
* barely moves with process or temperature, and with the density ratio it sets the amplitude
xmean1 xin mean1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 2 Mohm in ten bars, so xin loses under 30 ohm of negative resistance
xmean2 mean1 mean2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean3 mean2 mean3 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean4 mean3 mean4 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean5 mean4 mean5 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean6 mean5 mean6 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean7 mean6 mean7 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean8 mean7 mean8 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean9 mean8 mean9 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmean10 mean9 xdc vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same bar
xmeancap xdc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ with the bars' own capacitance about 0.5 us, near the loop filter
xrep1 vdd xdc vrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fingers of the peak follower's size
xrep2 vdd xdc vrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same finger
xrepsink vrf vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the peak sink

* loop filter
xfilt1 vpk filt1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 500 kohm in five bars
xfilt2 filt1 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bar
xfilt3 filt2 filt3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bar
xfilt4 filt3 filt4 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bar
xfilt5 filt4 vpkf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bar
xfiltcap vpkf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.5 us, well inside the 8 us envelope pole

* error amplifier
xpa na vpkf tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for headroom at ss_cold
xpb out vrf tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xpa
xloada na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xloadb out na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* cut
* only the excess of xpb over xpa reaches the diode, so the cut is zero below the set amplitude
xcutdiode out out vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the excess current
xcut vbc out vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one with the diode
xcutres1 vbn cutres vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 200 kohm, with the limiter gates a 0.5 us pole
xcutres2 cutres vbc vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same bar

* return of the cut current
* the cut current is handed back to vbn, because the reference moves by about as much as the cut
* when it carries that load, and its own delay then sets the amplitude ringing
xretn ret out vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xcut
xretp ret ret vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xretout vbn ret vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one into vbn

* amplitude flag
* okx rises once xpa carries under three quarters of the tail, about 40 mV of detector below the set point
xokref1 okx pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three of the four tail fingers
xokref2 okx pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger
xokref3 okx pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger
xoksense okx na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xpa
xokclear okx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds okx low while disabled
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xinvp okb okx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long enough to keep leakage low
xinvn okb okx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long enough to keep leakage low
xnorpa norstack okb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor pull-up
xnorpb ok enb norstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor pull-up
xnorna ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor pull-down
xnornb ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor pull-down

.ends
