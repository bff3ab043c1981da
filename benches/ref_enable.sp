lazosc reference settling from enable
.include $ROOT/benches/limiter_load.spice

vsupply vdd 0 {vdd}
* the operating point sees the dc value of en (high) and the transient starts from its pulse (low)
ven enable 0 dc {vdd} pulse(0 {vdd} 2u 20n 20n 1 2)
ren enable en 1k

xref vdd 0 en vbn vbp settle lazosc_ref

* amplifier limiters as load, drains held at mid-supply
emid mid 0 vdd 0 0.5
vbottom mid bottom 0
vtop top mid 0
xlimiters vdd 0 vbn vbp bottom top limiter_load
csettle settle 0 5f

* started operating point, solved before the transient with the same mismatch draw
.param vbn_guess=0.45
.nodeset v(vbn)={vbn_guess} v(vbp)={vdd-1} v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd} v(settle)=0

.control
save i(vbottom) i(vtop) i(vsupply) v(settle)
* The reference has a second dc solution with no current, and a fixed nodeset can land in it at
* some corners and samples, so the operating point is solved again from other guesses of vbn.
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
let vflag = v(settle)
let iblock = -i(vsupply) - i(vtop)
set ok = 1
if (iref < 1e-6) or (vflag > 0.9)
  echo "ref_enable: no started operating point, so no settling time"
  set ok = 0
end

if $ok
  set iref_value = "$&iref"
  set iblock_value = "$&iblock"
  tran 5n 30u
  let iref = $iref_value
  let ithreshold = 0.9*iref
  let iend = -1
  let ioff = -1
  let tsettle = -1
  let tflag = -1
  let iblockoff = -i(vsupply) - i(vtop)
  meas tran ioff avg iblockoff from=1u to=1.9u
  meas tran iend avg i(vbottom) from=28u to=30u
  meas tran tsettle when i(vbottom)=$&ithreshold rise=1 td=2u
  meas tran tflag when v(settle)=0.9 fall=1 td=2u

  * end current against the started operating point, a figure even when the reference never starts
  let end_ratio = iend/iref
  print end_ratio
  if tsettle < 0
    echo "ref_enable: the current never reached 90% of the started operating point, so no settling time"
    set ok = 0
  end
end

if $ok
  let iref_ua = iref*1e6
  let iend_ua = iend*1e6
  let iblock_ua = $iblock_value*1e6
  let ioff_na = ioff*1e9
  print iref_ua iend_ua iblock_ua ioff_na
  if abs(iend/iref - 1) > 0.05
    echo "ref_enable: current at the end differs from the started operating point by more than 5%"
    set ok = 0
  end
end

if $ok
  if tflag < 0
    echo "ref_enable: the settle flag never fell, so the amplifier would stay shorted"
    set ok = 0
  end
end

if $ok
  let settle_us = (tsettle - 2e-6)*1e6
  let flag_us = (tflag - 2e-6)*1e6
  print settle_us flag_us
end
.endc

.end
