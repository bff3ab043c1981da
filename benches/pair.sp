lazosc pair at work, sensors 2,000 ppm apart, one 10 us gate read through the serial port
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_pair.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* arm current near the settled oscillation, chosen by the corner's supply: about 155 uA for each
* volt of xin amplitude (0.27 V at ss_cold, 0.44 V at tt, 0.55 V at ff_hot)
.param kick={vdd < 1.75 ? 42u : (vdd > 1.85 ? 85u : 67u)}
* the gate starts 15 us after the arms are released, because the supply current reads about 10%
* high while the amplitude still comes down from the release
.param tstart=15u
.param tread=36u

* supplies; the counter's input buffers have their own so that idd is the pair alone
vdd vdd 0 {vdd}
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}

* pair, sensors and pin loads; sensor b resonates 2,000 ppm above sensor a
xpair vdd 0 en xin_a xout_a xin_b xout_b clk_a clk_b vdd_a 0 vdd_b 0 lazosc_pair
xsensor_a xin_a xout_a lazosc_sensor tkick=0.2u ikick={kick}
xsensor_b xin_b xout_b lazosc_sensor tkick=0.2u ikick={kick} lm={4.42m / (1.002 * 1.002)}
cxin_a xin_a 0 1p
cxout_a xout_a 0 1p
cxin_b xin_b 0 1p
cxout_b xout_b 0 1p

* counter input buffers
xbuffer_a clk_a 0 0 vload vload osc_a sky130_fd_sc_hd__clkbuf_1
xbuffer_b clk_b 0 0 vload vload osc_b sky130_fd_sc_hd__clkbuf_1

* host side: 1 MHz reference, reset, start, serial read at 10 MHz; 2 ns edges through 50 ohm
vclk clkx 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clkx clk_ref 50
vrst rstx 0 pwl(0 0 1u 0 {1u+2n} {vdd})
rrst rstx rst_n 50
vstart startx 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+2u} {vdd} {tstart+2u+2n} 0)
rstart startx start 50
vcs csx 0 pwl(0 {vdd} {tread} {vdd} {tread+2n} 0)
rcs csx cs_n 50
vsclk sclkx 0 pulse(0 {vdd} {tread+5u} 2n 2n 48n 100n 52)
rsclk sclkx sclk 50
vhigh high 0 {vdd}
vlow low 0 0

* two-channel counter in Icarus; gate_cycles = 10
abridge [clk_ref rst_n osc_a osc_b start cs_n sclk
+ low low low low low low low low low low low low low low low low high low high low]
+ [d_clk_ref d_rst_n d_osc_a d_osc_b d_start d_cs_n d_sclk
+ g19 g18 g17 g16 g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
acounter [d_clk_ref d_rst_n d_osc_a d_osc_b d_start d_cs_n d_sclk
+ g19 g18 g17 g16 g15 g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0]
+ [d_busy d_ready d_overflow_a d_no_clock_a d_overflow_b d_no_clock_b d_sdo] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lazosc_pair_counter_cosim.vvp"]
adac [d_busy d_sdo] [busy sdo] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* the operating point starts with the reference running and the rail bypass charged, because from an
* en edge the virtual rails take about 80 us to settle; d_cosim runs Icarus once only, so the
* operating point is not searched again as in the other pair benches, and a start with the
* reference off is refused after the run
.param vbn_guess=0.45
.nodeset v(xpair.vbn)={vbn_guess} v(xpair.vbp)={vdd-1} v(xpair.settle)=0 v(xpair.xref.nr)=0.07
+ v(xpair.xref.started)={vdd} v(xpair.xref.kb)=0 v(xpair.xref.flagn)={vdd}

.control
save v(clk_a) v(clk_b) v(busy) v(sclk) v(sdo) i(vdd) i(vdd_a) i(vdd_b) v(xpair.settle) v(xpair.vbn)
tran 0.5n 47u 0 0.5n
if (v(xpair.settle)[0] > 0.85) | (v(xpair.vbn)[0] < 0.3)
  echo the run started with the reference off
  quit 1
end
let idd = -i(vdd) - i(vdd_a) - i(vdd_b)
set wr_singlescale
wrdata pair.dat v(clk_a) v(clk_b) v(busy) v(sclk) v(sdo) idd
.endc
.end
