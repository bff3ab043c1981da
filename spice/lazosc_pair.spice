.subckt lazosc_pair vdd vss en xin_a xout_a xin_b xout_b clk_a clk_b vdd_a vss_a vdd_b vss_b
* the reference and each channel have a supply pair of their own, because one channel's supply
* current through a shared ground's bond wire reaches the other's pins, and so that each channel's
* disabled current can be told apart
xref vdd vss en vbn vbp settle lazosc_ref

* bias filters; with its limiter gates each bar makes a pole between 150 kHz and 300 kHz, so
* neither channel's ripple at 3.7 MHz reaches the shared lines or the other channel's gates. The
* gates draw no current, so the bars drop nothing at DC
xfilter_na vbn vbn_a vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, on the bottom limiter gates
xfilter_pa vbp vbp_a vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, on the top limiter gates
xfilter_nb vbn vbn_b vss sky130_fd_pr__res_high_po w=0.35 l=250 $ same bar, channel b
xfilter_pb vbp vbp_b vss sky130_fd_pr__res_high_po w=0.35 l=250 $ same bar, channel b

* channel a, coated sensor
xamp_a vdd_a vss_a vbn_a vbp_a settle xin_a xout_a lazosc_amp
xsquarer_a vdd_a vss_a en xin_a clk_a lazosc_squarer

* channel b, reference sensor, mirrored about the reference
xamp_b vdd_b vss_b vbn_b vbp_b settle xin_b xout_b lazosc_amp
xsquarer_b vdd_b vss_b en xin_b clk_b lazosc_squarer
.ends
