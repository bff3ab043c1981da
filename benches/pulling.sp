lazosc channel frequency pulled by a 1.7 V to 1.9 V supply step
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_channel.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ten=2u
.param tstep=172u

* the step is the same at every corner, whatever its own supply
vdd vdd 0 pwl(0 1.7 {tstep} 1.7 {tstep+1u} 1.9)
vload vload 0 1.8

ven enx 0 pwl(0 0 {ten} 0 {ten+5n} 1.7)
ren enx en 1k

xchannel vdd 0 en xin xout clk lazosc_channel
xsensor xin xout lazosc_sensor tkick={ten}
cxin xin 0 1p
cxout xout 0 1p
xbuffer clk 0 0 vload vload osc sky130_fd_sc_hd__clkbuf_1

.control
save v(xin)
tran 0.5n 222u 140u 0.5n
set wr_singlescale
wrdata pulling.dat v(xin)
.endc
.end
