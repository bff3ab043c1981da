lazosc pair frequencies pulled by a 1.7 V to 1.9 V supply step, sensors 2,000 ppm apart
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_pair.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* arm current near the settled oscillation, chosen by the corner's supply: about 155 uA for each
* volt of xin amplitude (0.27 V at ss_cold, 0.44 V at tt, 0.55 V at ff_hot)
.param kick={vdd < 1.75 ? 42u : (vdd > 1.85 ? 85u : 67u)}
.param tstep=52u
.param vstep=0.2

* the step is the same at every corner, whatever its own supply; vstep=0 holds 1.8 V throughout
vsupply supply 0 pwl(0 {1.8-vstep/2} {tstep} {1.8-vstep/2} {tstep+1u} {1.8+vstep/2})
vdd supply vdd 0
vdd_a supply vdd_a 0
vdd_b supply vdd_b 0
vload vload 0 1.8
ven en 0 {1.8-vstep/2}

* sensor b resonates 2,000 ppm above sensor a
xpair vdd 0 en xin_a xout_a xin_b xout_b clk_a clk_b vdd_a 0 vdd_b 0 lazosc_pair
xsensor_a xin_a xout_a lazosc_sensor tkick=0.2u ikick={kick}
xsensor_b xin_b xout_b lazosc_sensor tkick=0.2u ikick={kick} lm={4.42m / (1.002 * 1.002)}
cxin_a xin_a 0 1p
cxout_a xout_a 0 1p
cxin_b xin_b 0 1p
cxout_b xout_b 0 1p
xbuffer_a clk_a 0 0 vload vload osc_a sky130_fd_sc_hd__clkbuf_1
xbuffer_b clk_b 0 0 vload vload osc_b sky130_fd_sc_hd__clkbuf_1

.param vbn_guess=0.45
.nodeset v(xpair.vbn)={vbn_guess} v(xpair.vbp)={0.8-vstep/2} v(xpair.settle)=0 v(xpair.xref.nr)=0.07
+ v(xpair.xref.started)={1.8-vstep/2} v(xpair.xref.kb)=0 v(xpair.xref.flagn)={1.8-vstep/2}

.control
save v(xin_a) v(xin_b)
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
tran 0.5n 92u 0 0.5n
set wr_singlescale
wrdata pair_pulling.dat v(xin_a) v(xin_b)
.endc
.end
