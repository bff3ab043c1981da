lazosc reference loop gain

vsupply vdd 0 {vdd}
ven en 0 {vdd}

xref vdd 0 en vbn vbp settle lazosc_ref

* amplifier limiters as load, drains held at mid-supply
emid mid 0 vdd 0 0.5
vbottom mid bottom 0
xbottom bottom vbn 0 0 sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
vtop top mid 0
xtop top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58
csettle settle 0 5f

* test currents into the two loop nodes
* the loop is opened in the algebra, not in the netlist, so the cell and its operating point stay as they
* are. From two single injections, the loop broken at the mirror gate has the gain Z12 Z21 / (Z11 Z22),
* because the mirror is the only path from vbp into vbn.
itestn 0 vbn dc 0 ac 1
itestp 0 vbp dc 0 ac 0

.nodeset v(vbn)=0.4 v(vbp)={vdd-1} v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd} v(settle)=0

.control
save i(vbottom) i(vtop) v(vbn) v(vbp)
op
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
  print iref_ua itop_ua loop_gain
end
.endc

.end
