lazosc reference loop gain
.include $ROOT/benches/limiter_load.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

xref vdd 0 en vbn vbp settle lazosc_ref

* amplifier limiters as load, drains held at mid-supply
emid mid 0 vdd 0 0.5
vbottom mid bottom 0
vtop top mid 0
xlimiters vdd 0 vbn vbp bottom top limiter_load
csettle settle 0 5f

* test currents into the two loop nodes
* the loop is opened in the algebra, not in the netlist, so the cell and its operating point stay as they
* are. From two single injections, the loop broken at the mirror gate has the gain Z12 Z21 / (Z11 Z22),
* because the mirror is the only path from vbp into vbn.
itestn 0 vbn dc 0 ac 1
itestp 0 vbp dc 0 ac 0

* the reference has a second dc solution with no current, so the operating point is solved again
* from other guesses of vbn where the nodeset lands in it
.param vbn_guess=0.45
.nodeset v(vbn)={vbn_guess} v(vbp)={vdd-1} v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd} v(settle)=0

.control
save i(vbottom) i(vtop) v(vbn) v(vbp) v(settle)
set found = 0
foreach guess 0.45 0.4 0.5 0.55 0.35 0.6 0.65
  if $found = 0
    alterparam vbn_guess = $guess
    reset
    op
    if (i(vbottom) > 1e-6) & (v(settle) < 0.9)
      set found = 1
    end
  end
end
let iref = i(vbottom)
let itop = i(vtop)
set iref_value = "$&iref"
set itop_value = "$&itop"
set ok = 1
if iref < 1e-6
  echo "ref_loop: no started operating point, so no loop gain"
  set ok = 0
end

if $ok
  ac lin 1 100 100
  let z11 = v(vbn)
  let z21 = v(vbp)
  let z11r = real(z11)
  let z11i = imag(z11)
  let z21r = real(z21)
  let z21i = imag(z21)
  set z11_value = "($&z11r + j($&z11i))"
  set z21_value = "($&z21r + j($&z21i))"
  alter itestn ac = 0
  alter itestp ac = 1
  ac lin 1 100 100
  let z12 = v(vbn)
  let z22 = v(vbp)
  let loop_gain = real(z12*$z21_value/($z11_value*z22))
  let iref_ua = $iref_value*1e6
  let itop_ua = $itop_value*1e6
  let top_ratio = $itop_value/$iref_value
  print iref_ua itop_ua top_ratio loop_gain
end
.endc

.end
