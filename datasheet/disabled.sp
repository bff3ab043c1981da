channel supply current with en low
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_channel.spice
.include $ROOT/benches/sensor.spice

vdd vdd 0 {vdd}
ven en 0 0

xchannel vdd 0 en xin xout clk lazosc_channel
xsensor xin xout lazosc_sensor
cxin xin 0 1p
cxout xout 0 1p
cclk clk 0 5f

.control
save i(vdd) v(clk) v(xin)
tran 10n 20u 0 10n
let idd = -i(vdd)
meas tran idd_avg avg idd from=10u to=20u
let idd_na = idd_avg * 1e9
meas tran clk_max max v(clk) from=10u to=20u
print idd_na clk_max
.endc
.end
