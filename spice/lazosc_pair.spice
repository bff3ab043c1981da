.subckt lazosc_pair vdd vss en xin_a xout_a xin_b xout_b clk_a clk_b
xref vdd vss en vbn vbp settle lazosc_ref

* channel a, coated sensor
xamp_a vdd vss vbn vbp settle xin_a xout_a lazosc_amp
xsquarer_a vdd vss en xin_a clk_a lazosc_squarer

* channel b, reference sensor, mirrored about the reference
xamp_b vdd vss vbn vbp settle xin_b xout_b lazosc_amp
xsquarer_b vdd vss en xin_b clk_b lazosc_squarer

* wire load estimates, bias lines run about 150 um to each side
cvbn vbn vss 30f
cvbp vbp vss 30f
csettle settle vss 10f
.ends
