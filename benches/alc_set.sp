regulator set amplitude from a sine at xin
.include $ROOT/benches/limiter_load.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* reference and regulator, with the limiters' gates as load and their drains held at mid-supply
xref vdd 0 en vbn vbp settle lazosc_ref
xalc vdd 0 en xin vbn vbc ok lazosc_alc
emid mid 0 vdd 0 0.5
vbottom mid bottom 0
vtop top mid 0
xload vdd 0 vbc vbp bottom top limiter_load
csettle settle 0 5f

* 3.72 MHz sine near the bias of xin, through the pin's source impedance
.param vin_peak=0.2
vsine drive 0 sin({vdd-0.4} {vin_peak} 3.72meg)
rsource drive xin 1k
cpin xin 0 1p

.nodeset v(vbn)=0.45 v(vbp)={vdd-1} v(settle)=0 v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd}

.control
save v(vbn) v(vbc)
* the set amplitude is where the cut reaches 5 mV of the bottom limiter's gate drive
let threshold = 5e-3
let amplitudes = vector(9)*0.015 + 0.18
let cuts = vector(9)
let k = 0
foreach peak 0.18 0.195 0.21 0.225 0.24 0.255 0.27 0.285 0.3
  alterparam vin_peak = $peak
  reset
  tran 2n 25u 20u 2n
  let cut = v(vbn) - v(vbc)
  meas tran cut_now avg cut from=22u to=25u
  let cuts[k] = cut_now
  let k = k + 1
end
let found = 0
let k = 1
while k < 9
  if found = 0
    if (cuts[k] >= threshold) & (cuts[k-1] < threshold)
      let set_amplitude_v = amplitudes[k-1] + (threshold - cuts[k-1]) * 0.015 / (cuts[k] - cuts[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  print set_amplitude_v
else
  echo no figure: the cut does not cross 5 mV between 0.18 V and 0.30 V
end
.endc
.end
