squarer duty cycle at 3.6 mhz
.include $ROOT/spice/lazosc_squarer.spice
.param vin_peak=0.2
.include $ROOT/benches/counter_buffer.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* sine source at the amplifier trip point
vsine drive 0 sin({vdd/2} {vin_peak} 3.6meg)
rsource drive xin 5k
cpin xin 0 1p

xdut vdd 0 en xin clk lazosc_squarer
xload clk 0 vdd out counter_buffer
cout out 0 5f

.control
save v(clk) v(vdd)

* The run starts from the operating point, which charges the coupling capacitor.
* The remaining drift is slow (rf times that capacitor), but 4 us leaves the
* duty within 0.4% of its value after 20 us.
tran 0.1n 7.2u 0 0.5n

* duty over ten cycles after 4 us of settling
let period = 1/3.6e6
let vh = v(vdd)[0]/2
let tsettle = 4e-6
meas tran tfirst when v(clk)=$&vh rise=1 td=$&tsettle
meas tran tlast when v(clk)=$&vh rise=11 td=$&tsettle
let high = 0
let n = 1
while n <= 10
  meas tran tup when v(clk)=$&vh rise=$&n td=$&tsettle
  meas tran tdown when v(clk)=$&vh fall=1 td=$&tup
  let high = high + tdown - tup
  let n = n + 1
end

* an extra or missing edge shows as a wrong period
let drift = abs((tlast - tfirst)/(10*period) - 1)
if drift < 0.01
  let duty_pct = 100*high/(tlast - tfirst)
  print duty_pct
end
.endc
.end
