* amplifier network of the model bench: reference, amplifier, squarer, counter input buffer and pin
* loads, as in the channel

vsupply vdd 0 {vdd}
ven en 0 {vdd}

xref vdd 0 en vbn vbp settle lazosc_ref
xamp vdd 0 vbn vbp settle xin xout lazosc_amp
xsquarer vdd 0 en xin clk lazosc_squarer
xload clk 0 vdd out counter_buffer
cout out 0 5f
cvbn vbn 0 15f
cvbp vbp 0 15f
csettle settle 0 5f
cxin xin 0 1p
cxout xout 0 1p

* The operating point has a second solution with the reference off and its start-up latch released.
* Each deck steers the reference to its running state by this nodeset, and solves again from other
* guesses of vbn where one lands in the off state.
.param vbn_guess=0.45
.nodeset v(vbn)={vbn_guess} v(vbp)={vdd-1} v(settle)=0 v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd}
