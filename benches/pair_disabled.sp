lazosc pair supply currents with en low, each channel and the reference on its own pin
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_pair.spice
.include $ROOT/benches/sensor.spice

vdd vdd 0 {vdd}
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
ven en 0 0

xpair vdd 0 en xin_a xout_a xin_b xout_b clk_a clk_b vdd_a 0 vdd_b 0 lazosc_pair
xsensor_a xin_a xout_a lazosc_sensor
xsensor_b xin_b xout_b lazosc_sensor
cxin_a xin_a 0 1p
cxout_a xout_a 0 1p
cxin_b xin_b 0 1p
cxout_b xout_b 0 1p
cclk_a clk_a 0 5f
cclk_b clk_b 0 5f

.control
save i(vdd) i(vdd_a) i(vdd_b) v(clk_a) v(clk_b)
tran 10n 20u 0 10n
let idd_ref = -i(vdd)
let idd_a = -i(vdd_a)
let idd_b = -i(vdd_b)
meas tran ref_avg avg idd_ref from=10u to=20u
meas tran a_avg avg idd_a from=10u to=20u
meas tran b_avg avg idd_b from=10u to=20u
meas tran clk_a_max max v(clk_a) from=10u to=20u
meas tran clk_b_max max v(clk_b) from=10u to=20u
let idd_ref_na = ref_avg * 1e9
let idd_a_na = a_avg * 1e9
let idd_b_na = b_avg * 1e9
print idd_ref_na idd_a_na idd_b_na clk_a_max clk_b_max
.endc
.end
