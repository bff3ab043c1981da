sustaining amplifier negative resistance at 3.6 mhz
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

* the operating point has a second solution with the reference off and its start-up latch released,
* so the reference is steered to its running state, and a run without bias gives no figure
.nodeset v(vbn)=0.45 v(vbp)={vdd-1}

.control
save v(vdd) v(vbn) v(xin) v(xout) v(settle) v(xamp.vtop) v(xamp.vbot) i(vsupply)
op
print v(settle) v(xin) v(xamp.vtop) v(xamp.vbot) i(vsupply)
if v(settle) < v(vdd)/2 & v(vbn) > 0.2
  set settled
end

ac lin 1 3.6meg 3.6meg
let z = v(xin) - v(xout)
let rneg_ohm = -real(z)
if $?settled
  print rneg_ohm
else
  echo no figure: settle is still high or the reference is off at the operating point
end
.endc
.end
