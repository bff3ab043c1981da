squarer first-stage self-bias loop
.param vin_dc={vdd/2}

.include $ROOT/benches/counter_buffer.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* The loop cannot be opened inside lazosc_sqin, so it is measured on two copies.
* Copy a is driven from xin and gives the forward gain A = v(mid)/v(gate) with the
* loop closed, so the far end of the feedback resistor moves by 1/A of the output
* instead of resting on the gate impedance. The margin reads about half a degree high
* against a double injection across an opened copy of the loop.
* Copy b has mid forced through a large capacitor, its dc still set by the stage,
* and gives the exact feedback ratio B = v(gate)/v(mid) with the gate's real load.
vdrive_a drive_a 0 dc {vin_dc} ac 1
rsource_a drive_a xin_a 5k
cpin_a xin_a 0 1p
xstage_a vdd 0 en xin_a mid_a lazosc_sqin
xbuffer_a vdd 0 en mid_a clk_a lazosc_sqbuf
xload_a clk_a 0 vdd out_a counter_buffer

vdrive_b drive_b 0 dc {vin_dc}
rsource_b drive_b xin_b 5k
cpin_b xin_b 0 1p
xstage_b vdd 0 en xin_b mid_b lazosc_sqin
xbuffer_b vdd 0 en mid_b clk_b lazosc_sqbuf
xload_b clk_b 0 vdd out_b counter_buffer
vinject inject 0 dc 0 ac 1
cinject inject mid_b 1u

.control
save v(mid_a) v(xstage_a.gate) v(mid_b) v(xstage_b.gate)
ac dec 40 1k 1g

* return ratio and its first unity crossing
let ratio = -(v(mid_a)/v(xstage_a.gate))*(v(xstage_b.gate)/v(mid_b))
let ratio_db = db(ratio)
let ratio_deg = 180/pi*cph(ratio)
meas ac crossover when ratio_db=0 fall=1
meas ac phase_deg find ratio_deg at=$&crossover
let phase_margin_deg = 180 + phase_deg
let crossover_khz = crossover/1e3
print phase_margin_deg crossover_khz
.endc
.end
