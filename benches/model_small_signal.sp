model bench: open-circuit impedances of the amplifier network

* set by the model bench: the corner's supply and a step either side of it
* The supplies must stand above the kit's header, because vdd takes them by alterparam where the
* header sets it, and ngspice reads a parameter only once those before it are known.
.param supply_low=1.75
.param supply_high=1.85
.param supply_nom=1.8
.param frequency=3.72meg
.csparam frequency={frequency}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/counter_buffer.spice
.include $ROOT/benches/model_network.spice

iin 0 xin dc 0 ac 0
iout 0 xout dc 0 ac 0

.control
foreach tag low high nom
  alterparam vdd = {supply_$tag}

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

  * current into xin
  alter @iin[acmag] = 1
  alter @iout[acmag] = 0
  ac lin 1 $&frequency $&frequency
  let z11_re_$tag = real(v(xin))
  let z11_im_$tag = imag(v(xin))
  let z21_re_$tag = real(v(xout))
  let z21_im_$tag = imag(v(xout))
  print z11_re_$tag z11_im_$tag z21_re_$tag z21_im_$tag

  * current into xout
  alter @iin[acmag] = 0
  alter @iout[acmag] = 1
  ac lin 1 $&frequency $&frequency
  let z12_re_$tag = real(v(xin))
  let z12_im_$tag = imag(v(xin))
  let z22_re_$tag = real(v(xout))
  let z22_im_$tag = imag(v(xout))
  print z12_re_$tag z12_im_$tag z22_re_$tag z22_im_$tag
end
.endc
.end
