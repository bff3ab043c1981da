.subckt lazosc_channel vdd vss en xin xout clk
xref vdd vss en vbn vbp settle lazosc_ref
xamp vdd vss vbn vbp settle xin xout lazosc_amp
xsquarer vdd vss en xin clk lazosc_squarer

* wire load estimates, bias lines run about 100 um
cvbn vbn vss 15f
cvbp vbp vss 15f
csettle settle vss 5f
.ends
