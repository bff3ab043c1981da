sustaining amplifier input noise at 3.6 mhz
.include $ROOT/spice/lazosc_squarer.spice
.include $ROOT/benches/counter_buffer.spice

* klu gives wrong .noise results
.options sparse

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* reference, amplifier and squarer
xref vdd 0 en vbn vbp settle lazosc_ref
xamp vdd 0 vbn vbp settle xin xout lazosc_amp
xsquarer vdd 0 en xin clk lazosc_squarer
xload clk 0 vdd out counter_buffer
cout out 0 5f

* bias wire estimates, pin loads, sensor static capacitance
cvbn vbn 0 15f
cvbp vbp 0 15f
csettle settle 0 5f
cxin xin 0 1p
cxout xout 0 1p
c0 xin xout 2p

* the input is driven through a large capacitor, so that xin keeps its own dc bias and the
* input-referred noise does not carry the drive's path through the output load
vdrive drive 0 dc 0 ac 1
cdrive drive xin 1

* a lone poly resistor, apart from the circuit, shows that res_high_po makes thermal noise here;
* a silent model would hide the feedback resistor's share
iprobe 0 probe dc 0 ac 1
xprobe probe 0 0 sky130_fd_pr__res_high_po w=0.35 l=400

* The operating point has a second solution with the reference off and its start-up latch released.
* The reference is steered to its running state by a nodeset, solved again from other guesses of vbn
* where one lands in the off state, and a run without bias gives no figure.
.param vbn_guess=0.45
.nodeset v(vbn)={vbn_guess} v(vbp)={vdd-1} v(settle)=0 v(xref.nr)=0.07 v(xref.started)={vdd} v(xref.kb)=0 v(xref.flagn)={vdd}

.control
* no save list, because one drops the noise vectors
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
if $found
  set settled
end

* about 400 kohm, 81 nV/rtHz at 27 C
noise v(probe) iprobe lin 1 3.6meg 3.6meg
let probe_nv = onoise_spectrum*1e9
if probe_nv > 55 & probe_nv < 115
  set noisy
end

noise v(xout) vdrive lin 1 3.6meg 3.6meg
let vn_nv = inoise_spectrum*1e9

if $?settled & $?noisy
  print vn_nv
else
  if $?settled
    echo no figure: the poly resistor probe is outside 55 to 115 nV/rtHz
  else
    echo no figure: settle is still high or the reference is off at the operating point
  end
end
.endc
.end
