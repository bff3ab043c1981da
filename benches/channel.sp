lazosc channel at work, 10 us gate read through the serial port
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_channel.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ten=2u
.param tstart=160u
.param tread=182u

* supplies; the counter's input buffer has its own so that idd is the channel alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* enable, 5 ns edge through 1 kohm
ven enx 0 pwl(0 0 {ten} 0 {ten+5n} {vdd})
ren enx en 1k

* channel, sensor and pin loads
xchannel vdd 0 en xin xout clk lazosc_channel
xsensor xin xout lazosc_sensor tkick={ten}
cxin xin 0 1p
cxout xout 0 1p

* counter input buffer
xbuffer clk 0 0 vload vload osc sky130_fd_sc_hd__clkbuf_1

* host side: 1 MHz reference, reset, start, serial read at 10 MHz; 2 ns edges through 50 ohm
vclk clkx 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clkx clk_ref 50
vrst rstx 0 pwl(0 0 1u 0 {1u+2n} {vdd})
rrst rstx rst_n 50
vstart startx 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+2u} {vdd} {tstart+2u+2n} 0)
rstart startx start 50
vcs csx 0 pwl(0 {vdd} {tread} {vdd} {tread+2n} 0)
rcs csx cs_n 50
vsclk sclkx 0 pulse(0 {vdd} {tread+5u} 2n 2n 48n 100n 21)
rsclk sclkx sclk 50
vhigh high 0 {vdd}
vlow low 0 0

* counter in Icarus; gate_cycles = 10
abridge [clk_ref rst_n osc start cs_n sclk
+ low low low low low low low low low low low low high low high low]
+ [d_clk_ref d_rst_n d_osc d_start d_cs_n d_sclk
+ g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
acounter [d_clk_ref d_rst_n d_osc d_start d_cs_n d_sclk
+ g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0]
+ [d_busy d_ready d_overflow d_no_clock d_sdo] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lazosc_counter_cosim.vvp"]
adac [d_busy d_ready d_overflow d_no_clock d_sdo] [busy ready overflow no_clock sdo] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
save v(en) v(xin) v(xout) v(clk) v(busy) v(sclk) v(sdo) i(vdd) v(xchannel.xamp.vtop) v(xchannel.xamp.vbot)
tran 0.5n 190u 0 0.5n
let idd = -i(vdd)
set wr_singlescale
wrdata channel.dat v(en) v(xin) v(xout) v(clk) v(busy) v(sclk) v(sdo) idd v(xchannel.xamp.vtop) v(xchannel.xamp.vbot)
.endc
.end
