regulated oscillator envelope from the thermal arm current
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/counter_buffer.spice

.param ten=2u

vsupply vdd 0 {vdd}
ven enx 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
ren enx en 1k

* reference, regulator, amplifier and squarer as the channel wires them, counter input buffer as load
xref vdd 0 en vbn vbp settle lazosc_ref
xalc vdd 0 en xin vbn vbc ok lazosc_alc
xamp vdd 0 vbc vbp settle xin xout lazosc_amp
xsquarer vdd 0 en xin clk lazosc_squarer
xload clk 0 vdd out counter_buffer
cout out 0 5f

* bias wire estimates, pin loads and the sensor from 1 nA of arm current
cvbn vbn 0 15f
cvbc vbc 0 15f
cvbp vbp 0 15f
csettle settle 0 5f
cxin xin 0 1p
cxout xout 0 1p
xsensor xin xout lazosc_sensor tkick={ten}

.control
save v(xin) v(xout) v(xamp.vtop) v(xamp.vbot) v(ok)
tran 1n 160u 0 1n
set wr_singlescale
wrdata envelope.dat v(xin) v(xout) v(xamp.vtop) v(xamp.vbot) v(ok)
.endc
.end
