sustaining amplifier self-bias loop with the sensor attached
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/counter_buffer.spice

* channel front end with its loads
.subckt front_end vdd vss en xin xout settle
xref vdd vss en vbn vbp settle lazosc_ref
xamp vdd vss vbn vbp settle xin xout lazosc_amp
xsquarer vdd vss en xin clk lazosc_squarer
xload clk vss vdd out counter_buffer
cout out vss 5f
cvbn vbn vss 15f
cvbp vbp vss 15f
csettle settle vss 5f
cxin xin vss 1p
cxout xout vss 1p
xsensor xin xout lazosc_sensor
.ends

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* the gate and the feedback resistor share xin inside the amplifier, so the loop is measured on two
* copies from node voltages alone. With the amplifier and its loads taken as a two-port between xin
* and xout, copy a (xin driven) gives A = v(xout)/v(xin) = -y21/y22 and copy b (xout driven) gives
* B = v(xin)/v(xout) = -y12/y11, whatever the drive impedance. Then det(Y) = y11 y22 (1 - A B)
* exactly, so the zeros of 1 - A B are the closed-loop poles. A B holds the passive path through
* the resistor and C0 as well as gm, because both close the same loop.
* Each drive comes through a large capacitor, so the dc point is the circuit's own.

* copy a, xin driven
xcopy_a vdd 0 en xin_a xout_a settle_a front_end
vdrive_a drive_a 0 dc 0 ac 1
cdrive_a drive_a xin_a 1

* copy b, xout driven
xcopy_b vdd 0 en xin_b xout_b settle_b front_end
vdrive_b drive_b 0 dc 0 ac 1
cdrive_b drive_b xout_b 1

* The operating point has a second solution with the reference off and its start-up latch released.
* The reference is steered to its running state by a nodeset, solved again from other guesses of vbn
* where one lands in the off state, and a run without bias gives no figure.
.param vbn_guess=0.45
.nodeset v(xcopy_a.vbn)={vbn_guess} v(xcopy_a.vbp)={vdd-1} v(settle_a)=0 v(xcopy_a.xref.nr)=0.07 v(xcopy_a.xref.started)={vdd} v(xcopy_a.xref.kb)=0 v(xcopy_a.xref.flagn)={vdd}
.nodeset v(xcopy_b.vbn)={vbn_guess} v(xcopy_b.vbp)={vdd-1} v(settle_b)=0 v(xcopy_b.xref.nr)=0.07 v(xcopy_b.xref.started)={vdd} v(xcopy_b.xref.kb)=0 v(xcopy_b.xref.flagn)={vdd}

.control
save v(vdd) v(settle_a) v(settle_b) v(xcopy_a.vbn) v(xcopy_b.vbn) v(xin_a) v(xout_a) v(xin_b) v(xout_b)
set found = 0
foreach guess 0.45 0.4 0.5 0.55 0.35 0.6 0.65
  if $found = 0
    alterparam vbn_guess = $guess
    reset
    op
    if (v(settle_a) < v(vdd)/2) & (v(settle_b) < v(vdd)/2) & (v(xcopy_a.vbn) > 0.3) & (v(xcopy_b.vbn) > 0.3)
      set found = 1
    end
  end
end
if $found
  set settled
end

* the loop through the sensor near 3.6 MHz is the oscillation itself, so the sweep stops at 1 MHz
ac dec 40 10 1meg
let loop_gain = -(v(xout_a)/v(xin_a))*(v(xin_b)/v(xout_b))
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)

* first unity crossing
let crossover = 0
meas ac crossover when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&crossover
let phase_margin_deg = 180 + phase_deg
let crossover_khz = crossover/1e3

if $?settled & crossover > 0
  print phase_margin_deg crossover_khz
else
  if $?settled
    echo no figure: the loop gain has no unity crossing below 1 MHz
  else
    echo no figure: settle is still high or the reference is off at the operating point
  end
end
.endc
.end
