Swing margin at xout
====================

The row asks for 0.1 V or more between the swing at xout and each virtual rail of the amplifier, at
every corner. Each figure below comes from ``signoff sim signoff/lazosc.toml channel --corner CORNER``
on the schematic netlist, read as swing_margin_v.

The amplitude at xin is set by the gm margin (3.8 I / gm_crit), and the PMOS of the inverter conducts
only near the troughs of xin, so the mean of xin and xout rises towards the top rail as the amplitude
grows. The room under the top rail is Vsg of the PMOS less that lift, and the swing at xout is the swing
at xin times C1t / C2t.

Starting point
   C2t at 1.6 times C1t, 6 uA core, PMOS w = 100 um, l = 2 um. 22 mV at tt.

Attempt 1
   C2t at three times C1t with the series load kept at 4.8 pF, and the core raised to 7.8 uA to keep
   the negative resistance. 48 mV at tt. The swing at xout fell from 0.27 V to 0.17 V peak, but the
   mean of xout rose by 70 mV.

Attempt 2
   C2t at four times C1t and a 9 uA core. 72 mV at tt.

Attempt 3
   The inverter PMOS narrowed from w = 150 um to w = 50 um, so that its larger Vsg leaves room under
   the top rail, and C1 restored to keep the oscillation near 3.72 MHz. 197 mV at tt, 412 mV at ss_cold
   and 27 mV at ff_hot, where the amplitude at xin is 0.52 V against 0.41 V at tt.

The row stays open at ff_hot. A further step needs the amplitude at ff_hot brought down, for example
by an amplitude loop or a core current that does not rise with temperature, which changes the plan of
the amplifier.

After the corner closure
   Not an attempt at this row. To hold the negative resistance at ss_cold on the extracted netlists,
   the bottom limiter went to eighteen unit fingers (10.5 uA at tt) and the top limiter to twelve
   fingers, and C1 and C2 were trimmed by their extracted capacitance. From the CI run
   (``signoff run signoff/lazosc.toml``, extracted netlists with the squarer's buffer stage as a
   schematic) the margin is 0.160 V at tt, 0.409 V at ss_cold and 0.022 V at ff_hot. At the crossings
   (``make crossings``, schematic) it is under 0.1 V at ss, 1.7 V, 70 C (90 mV), ff, 1.7 V, 70 C
   (37 mV), sf, 1.9 V, 70 C (78 mV), fs, 1.9 V, 70 C (27 mV) and tt with both passives low (33 mV).
   On the extracted netlists it is under 0.1 V at three crossings: ff, 1.7 V, 70 C (58 mV), fs, 1.9 V,
   70 C (42 mV) and tt with both passives low (65 mV).
   The best figure at ff_hot stays the 27 mV of attempt 3.

With the regulator
   Not an attempt at this row, which is judged on the channel bench, where the channel still runs
   unregulated. On amp_envelope, with the regulator in the loop, the margin is 0.317 V at tt,
   0.451 V at ss_cold and 0.127 V at ff_hot (CI run of this revision, extracted netlists of every
   drawn cell), and that row (regulated_swing_margin) is met. The row here closes once the regulator's loop settles and lazosc_channel carries it
   (Attempts, Amplitude regulation loop).

Out of reach
   Amplitude regulation, the remaining way to close the row, is withdrawn. Levelling the amplitude by
   the core current lowers the settled current at ff_hot to about a third, which raises the input
   noise there from 8.0 nV/rtHz to about 13.8 nV/rtHz, near the specification's 15 nV/rtHz, and cuts
   the ratio of amplitude to noise 3.5 to 4 times, and no continuous loop met its own rows (Attempts,
   Amplitude regulation loop and Peaks of xin inside the supply rails, regulated). The row therefore
   stays printed as unmet and out of reach, with its figure of 22 mV at ff_hot on the extracted
   netlists of the present design (27 mV on the schematic at attempt 3).
