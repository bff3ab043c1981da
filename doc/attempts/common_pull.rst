Common supply pull
==================

Both channels of the pair see the same supply, and the pair's difference cancels the pull that they
share, but 3% of mismatch in each channel's pull is left in the difference. The differential pull
row therefore needs the common pull of one channel, for 1.7 V to 1.9 V, near 50 ppm at tt. The old
pulling bench read 96.8 ppm at tt, which was taken as about 33 fF of supply-dependent capacitance
at xin and xout.

Where the pull comes from
-------------------------

The small-signal capacitance was read on a scratch AC bench outside the project: the reference,
amplifier and squarer on their extracted netlists with the counter input buffer, without the sensor
and the pin loads, at tt, at 1.7 V and at 1.9 V, from the operating point with the reference running.
The capacitance at a node is the imaginary part of its admittance over omega at 3.7 MHz with the
other node held (Y11 and Y22 of the two ports). The share of a block is the change when it is taken
out (squarer, counter buffer, settle switch) or when the feedback bars are replaced by an ideal
2.4 Mohm resistor. The inverter's devices are read from their own operating point (cgg at xin, cdd
with the drain junction at xout).

=====================================  ===========  ===========  ============  ============
Share, fF                              xin, 1.7 V   xin change   xout, 1.7 V   xout change
=====================================  ===========  ===========  ============  ============
Whole network                          5148.34      -0.38        22829.98      -1.84
Inverter NMOS (gate, drain)            601.7        -5.5         208.6         -3.7
Inverter PMOS (gate, drain)            331.6        +3.8         94.9          +1.8
Squarer input                          174.9        +1.7         0.0           0.0
Feedback resistor bars                 38.0         0.0          38.0          0.0
Settle switch                          0.5          0.0          0.5           0.0
Counter input buffer                   0.0          0.0          0.0           0.0
=====================================  ===========  ===========  ============  ============

The limiters reach xin and xout only through vtop and vbot, which the rail capacitors hold at
3.7 MHz, so their share is the bias. From 1.7 V to 1.9 V vtop rises by 0.20 V, vbot by 0.16 V and
xin by 0.19 V, and the NMOS gate capacitance falls as its source rises while the PMOS gains nearly as
much. The supply-dependent capacitance is 0.4 fF at xin and 1.8 fF at xout, about 1.5 ppm of pull.

The same runs give the amplifier's two-port network. With its transconductance scaled to the value at
which the negative resistance equals Rm (500 ohm), as the amplitude does in steady state, the network
moves the frequency by 10.1 ppm, 8.8 ppm of it through the phase of the transconductance (2.74
degrees at 1.7 V and 2.93 degrees at 1.9 V). A change of the loop's phase moves the frequency by the
phase over 2Q.

The rest of the pull is large-signal. The core current rises by 4.7% from 1.7 V to 1.9 V, from the
bottom limiter's channel-length modulation as vbot rises (vbn moves by 0.8 mV), and the amplitude at
xin follows it, from 0.433 V to 0.454 V at tt. With 2 mV taken off the bottom limiter's gate at 1.9 V
only, which holds the core current at its 1.7 V value, the amplitude stays at 0.432 V and the pull
falls from 48.2 ppm to 23.4 ppm (Attempt 1). About half of the pull is thus the amplitude, and the
other half the shift of the inverter's bias with the supply at a fixed amplitude.

What the bench read
-------------------

The old bench stepped the supply at 172 us and took the rising crossings of each window's mean level
from 150 us to 170 us and from 200 us to 220 us. The mean of xin still rises by about 0.8 mV/us
30 us after the step and settles through Rf for more than 100 us, and at 0.45 V of amplitude 1 mV/us
moves the rising crossings alone by about 100 ppm. On the same waveform (the unchanged bench at tt)
the rising crossings read 3,719,097 Hz and 3,719,457 Hz, 96.8 ppm, and the mean of the rising and
falling crossing frequencies, which a drifting level does not move, reads 3,719,038 Hz and
3,719,215 Hz, 47.6 ppm. The common pull at tt was therefore about 48 ppm all along.

The pulling bench now runs the channel twice, at 1.7 V and at 1.9 V, each from xin and xout held at
the mean of its oscillation and with the arm current of its amplitude held in Lm, and reads the mean
of the rising and falling crossing frequencies from 45 us to 65 us of each 65 us run. The post fails a
window in which the envelope moves by more than 1% or the two halves differ by more than 3 ppm.

=======  =============  =============  =========  =================  =========
Corner   1.7 V, Hz      1.9 V, Hz      Pull, ppm  Old bench, ppm     Run time
=======  =============  =============  =========  =================  =========
tt       3,719,035.4    3,719,214.2    48.1       96.8               4 min 53 s
ss_cold  3,711,872.4    3,712,076.7    55.0       45.4               4 min 57 s
ff_hot   3,725,848.4    3,726,002.5    41.4       37.4               4 min 52 s
=======  =============  =============  =========  =================  =========

Each figure is from ``signoff sim signoff/lazosc.toml pulling --corner CORNER`` on the extracted
netlists. The old figures are those of the CI run, and the old bench took 8 min 37 s at tt for its
222 us. In runs of the same deck to 100 us, the envelope at every corner is within 1% of its final
value from 42 us on, and the frequency read from 70 us to 100 us differs from the figure above by
0.1 ppm at tt, 0.04 ppm at ss_cold and 1.6 ppm at ff_hot.

A scratch run at each corner, started at 1.7 V near its final amplitude, stepped to 1.9 V at 100 us
and run to 400 us, gives the pull after a step, read the same way: 43.6 ppm at tt and 55.1 ppm at
ss_cold. At ff_hot the channel stays at 0.509 V of amplitude after the step, held for 300 us,
against 0.550 V when it starts at 1.9 V (the amplitude of the channel bench), and the pull is
11.6 ppm after the step. At tt the two histories leave 0.451 V and 0.454 V. The bench reads the runs
started at each supply.

Attempts
--------

The attempts were made on scratch copies outside the project, at tt where no corner is named, one
ngspice thread. The pull is read with the pulling bench's deck, run for 100 us (65 us at ff_hot) and
read from 45 us to 65 us as the bench reads its runs.

Attempt 1
   Not a design. A 2 mV source in series with the bottom limiter's gate at 1.9 V only, on the
   extracted netlists, to see how much of the pull follows the core current. 23.4 ppm against
   48.2 ppm, with 0.432 V at xin at both supplies. Rows were not run, because the source is not
   buildable.

Attempt 2
   The unit finger of the reference and of the bottom limiter lengthened from w = 20 um, l = 2 um to
   w = 40 um, l = 4 um (the unit, the eight K fingers and the eighteen limiter fingers), and the sense
   device from w = 2.5 um, l = 2 um to w = 5 um, l = 4 um, so that the core current moves less with
   vbot. On schematic copies of lazosc_ref and lazosc_amp with the squarer extracted, against the same
   mix unchanged: 40.7 ppm against 47.6 ppm, with 0.456 V at xin at 1.7 V against 0.474 V.
   On the same mix, the deck of ``signoff sim signoff/lazosc.toml negres --corner ss_cold`` gives
   1823 ohm against 1804 ohm, the deck of the noise bench at tt 7.84 nV/rtHz against 7.81 nV/rtHz,
   and the pulling deck at ff_hot 37.7 ppm against 39.6 ppm. The duty benches hold only the
   squarer, which the attempt leaves as it is, and were not run. The channel bench, the reference's
   benches (vbn now carries four times the gate area) and the mismatch rows were not run either,
   and the reference and the amplifier would need redrawing.


Where the row stands
   The common pull read without the drifting level is near the 50 ppm that the differential row
   needed (48.1 ppm at tt on the single channel, 42.6 ppm and 42.0 ppm for the pair's two channels
   after its step), and the pair's differential pull is under 1 ppm at tt over ten mismatch samples
   (``signoff sim signoff/lazosc.toml pair_pulling --corner tt``, worst 0.85 ppm). Attempt 2 is not
   taken into the product, because it needs the reference and the amplifier redrawn for about 7 ppm
   and its other rows were not run.
