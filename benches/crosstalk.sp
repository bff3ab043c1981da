lazosc pair crosstalk, one channel oscillating and the other at its bias with its motional arm open
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_pair.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* gear integration, because the trapezoidal rule rings undamped on the supply lines' 1 nH against the
* drawn pair's small node capacitances, which grew to tens of millivolts on the quiet pins
.options method=gear

* the substrate is extracted as capacitance only, to each channel's own ground and to the reference's
* vss, so no resistive substrate path between the channels is simulated

* arm current near the settled oscillation, chosen by the corner's supply: about 155 uA for each
* volt of xin amplitude (0.27 V at ss_cold, 0.44 V at tt, 0.55 V at ff_hot)
.param kick={vdd < 1.75 ? 42u : (vdd > 1.85 ? 85u : 67u)}
.param active=1

* each supply line through 1 ohm and 1 nH
vsupply supply 0 {vdd}
rvdd supply vdd_r 1
lvdd vdd_r vdd 1n
rvdd_a supply vdd_a_r 1
lvdd_a vdd_a_r vdd_a 1n
rvdd_b supply vdd_b_r 1
lvdd_b vdd_b_r vdd_b 1n
rvss vss_r 0 1
lvss vss vss_r 1n
rvss_a vss_a_r 0 1
lvss_a vss_a vss_a_r 1n
rvss_b vss_b_r 0 1
lvss_b vss_b vss_b_r 1n
vload vload 0 {vdd}
ven en 0 {vdd}

* pair, sensors and pin loads; the quiet channel keeps only C0 across its pins
xpair vdd vss en xin_a xout_a xin_b xout_b clk_a clk_b vdd_a vss_a vdd_b vss_b lazosc_pair
xsensor_a xin_a xout_a lazosc_sensor tkick=0.2u ikick={active == 1 ? kick : 0} arm={active == 1 ? 1 : 0}
xsensor_b xin_b xout_b lazosc_sensor tkick=0.2u ikick={active == 2 ? kick : 0} arm={active == 2 ? 1 : 0}
cxin_a xin_a vss_a 1p
cxout_a xout_a vss_a 1p
cxin_b xin_b vss_b 1p
cxout_b xout_b vss_b 1p

* counter input buffers
xbuffer_a clk_a 0 0 vload vload osc_a sky130_fd_sc_hd__clkbuf_1
xbuffer_b clk_b 0 0 vload vload osc_b sky130_fd_sc_hd__clkbuf_1

.param vbn_guess=0.45
.nodeset v(xpair.vbn)={vbn_guess} v(xpair.vbp)={vdd-1} v(xpair.settle)=0 v(xpair.xref.nr)=0.07
+ v(xpair.xref.started)={vdd} v(xpair.xref.kb)=0 v(xpair.xref.flagn)={vdd}

.control
save v(xin_a) v(xout_a) v(xin_b) v(xout_b) v(xsensor_a.m1) v(xsensor_b.m1)
foreach direction 1 2
  alterparam active = $direction
  * the operating point is solved again from other guesses of vbn where one lands with the reference off
  set found = 0
  foreach guess 0.45 0.4 0.5 0.55 0.35 0.6
    if $found = 0
      alterparam vbn_guess = $guess
      reset
      op
      if (v(xpair.settle) < v(vdd)/2) & (v(xpair.vbn) > 0.3)
        set found = 1
      end
    end
  end
  if $found = 0
    echo no operating point with the reference running
    quit 1
  end
  tran 0.5n 20u 0 0.5n
  set wr_singlescale
  wrdata crosstalk_{$direction}.dat v(xin_a) v(xout_a) v(xin_b) v(xout_b) v(xsensor_a.m1) v(xsensor_b.m1)
end
.endc
.end
