model bench: the amplifier network driven by a sine current in place of the motional arm
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/counter_buffer.spice
.include $ROOT/benches/model_network.spice

* set by the model bench
.param frequency=3.72meg
.param static_capacitance=2p
.param drive_1=10u
.param drive_2=20u
.param drive_3=30u

* sensor static capacitance, and the arm current ramped up over 2 us
* drive takes drive_1 to drive_3 by alterparam, so they must stand above it
.param drive=0
c0 xin xout {static_capacitance}
binj xout xin i = {drive * min(time / 2u, 1) * sin(2 * pi * frequency * time)}

.control
save v(xin) v(xout) v(clk)
foreach index 1 2 3
  alterparam drive = {drive_$index}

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

  * the last 8 us of 30 us
  tran 0.5n 30u 22u 0.5n
  set wr_singlescale
  wrdata large_{$index}.dat v(xin) v(xout) v(clk)
end
.endc
.end
