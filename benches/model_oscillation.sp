model bench: transistor oscillation started near its final amplitude
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/counter_buffer.spice
.include $ROOT/benches/model_network.spice
.include $ROOT/benches/sensor.spice

* set by the model bench, the arm current at the model's amplitude
.param kick=90u

xsensor xin xout lazosc_sensor tkick=0.2u ikick={kick}

.control
save v(xin) v(clk)

* operating point with the reference running
set found = 0
foreach guess 0.45 0.4 0.5 0.55 0.35 0.6 0.65
  if $found = 0
    alterparam vbn_guess = $guess
    reset
    op
    if (v(settle) < v(vdd)/2) & (v(vbn) > 0.3)
      set found = 1
    end
  end
end
if $found = 0
  echo no operating point with the reference running
  quit 1
end

tran 0.5n 70u 0 0.5n
set wr_singlescale
wrdata oscillation.dat v(xin) v(clk)
.endc
.end
