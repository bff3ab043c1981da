squarer duty cycle at 3.6 mhz
.include $ROOT/spice/lazosc_squarer.spice
.param vin_peak=0.2

* counter input buffer, sky130_fd_sc_hd__clkbuf_1 transistors with junction areas
.subckt counter_buffer a vgnd vpwr x
x0 vgnd a inner vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
x1 x inner vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
x2 x inner vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62
x3 vpwr a inner vpwr sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
.ends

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
