sustaining amplifier negative resistance from 3.0 mhz to 4.4 mhz
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/counter_buffer.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* reference, amplifier and squarer
xref vdd 0 en vbn vbp settle lazosc_ref
xamp vdd 0 vbn vbp settle xin xout lazosc_amp
xsquarer vdd 0 en xin clk lazosc_squarer
xload clk 0 vdd out counter_buffer
cout out 0 5f

* bias wire estimates, pin loads
cvbn vbn 0 15f
cvbp vbp 0 15f
csettle settle 0 5f
cxin xin 0 1p
cxout xout 0 1p

* sensor static capacitance, test current in place of the motional arm
c0 xin xout 2p
iport xout xin dc 0 ac 1

* The operating point has a second solution with the reference off, so the same nodeset and
* retries as the negative-resistance bench steer it to the running state.
.param vbn_guess=0.45
.nodeset v(vbn)={vbn_guess} v(vbp)={vdd-1} v(settle)=0 v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd}

.control
save v(vdd) v(vbn) v(xin) v(xout) v(settle) v(xamp.vtop) v(xamp.vbot) i(vsupply)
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
print v(settle) v(xin) v(xamp.vtop) v(xamp.vbot) i(vsupply)
if $found
  set settled
end

* 10 khz steps put 3.6 mhz on a point of the sweep
ac lin 141 3.0meg 4.4meg
let rneg = -real(v(xin) - v(xout))
if $?settled
  set wr_singlescale
  set wr_vecnames
  wrdata negres_sweep.dat rneg
  meas ac rneg_ohm find rneg at=3.6meg
else
  echo no figure: settle is still high or the reference is off at the operating point
end
.endc
.end
