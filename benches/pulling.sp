lazosc channel frequency at a 1.7 V and at a 1.9 V supply
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/spice/lazosc_channel.spice
.include $ROOT/benches/sensor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The channel runs twice, at 1.7 V and then at 1.9 V whatever the corner's own supply, and the pull
* is the change of frequency between the two runs. The mean of xin settles through the feedback
* resistor for more than 100 us after a supply step or a start from the operating point, so each
* run starts with xin and xout held at the mean that its oscillation reaches, and with the arm
* current of its final amplitude held in Lm. Both differ by corner, which {vdd} tells apart here:
* 1.7 V at ss_cold, 1.8 V at tt and 1.9 V at ff_hot.
.param high=0
.param supply={high ? 1.9 : 1.7}
.param kick={vdd < 1.75 ? (high ? 50u : 47u) : vdd < 1.85 ? (high ? 65u : 64u) : (high ? 75u : 79u)}
.param mean={vdd < 1.75 ? (high ? 1.294 : 1.087) : vdd < 1.85 ? (high ? 1.525 : 1.318) : (high ? 1.494 : 1.272)}

vdd vdd 0 {supply}
ven en 0 {supply}
vload vload 0 1.8

xchannel vdd 0 en xin xout clk lazosc_channel
xsensor xin xout lazosc_sensor tkick=0.2u ikick={kick}
cxin xin 0 1p
cxout xout 0 1p
xbuffer clk 0 0 vload vload osc sky130_fd_sc_hd__clkbuf_1

* The operating point has a second solution with the reference off and its start-up latch released.
* The reference is steered to its running state by a nodeset, and solved again from other guesses of
* vbn where one lands in the off state.
.param vbn_guess=0.45
.nodeset v(xchannel.vbn)={vbn_guess} v(xchannel.vbp)={supply-1} v(xchannel.settle)=0 v(xchannel.xref.nr)=0.07
+ v(xchannel.xref.started)={supply} v(xchannel.xref.kb)=0 v(xchannel.xref.flagn)={supply}
.ic v(xin)={mean} v(xout)={mean}

.control
save v(xin)
set wr_singlescale
* pulling_0.dat at 1.7 V, pulling_1.dat at 1.9 V
foreach level 0 1
  alterparam high = $level
  set found = 0
  foreach guess 0.45 0.4 0.5 0.55 0.35 0.6 0.65
    if $found = 0
      alterparam vbn_guess = $guess
      reset
      op
      if (v(xchannel.settle) < v(vdd)/2) & (v(xchannel.vbn) > 0.3)
        set found = 1
      end
    end
  end
  if $found = 0
    echo no operating point with the reference running
    quit 1
  end
  tran 0.5n 65u 0 0.5n
  wrdata pulling_{$level}.dat v(xin)
end
.endc
.end
