Amplitude regulation loop
=========================

The rows regulated_amplitude (0.23 V to 0.32 V), envelope_overshoot (10% or less) and envelope_ripple
(1% or less) are judged on the amp_envelope bench, which grows the oscillation of the reference,
regulator, amplifier and squarer from 1 nA of arm current and runs to 160 us. The figures of the
design as committed come from the CI run of this revision (``signoff run signoff/lazosc.toml`` called by
``.ci/run``), on the extracted netlists of every drawn cell, the regulator included:

=================  ======  =======  ======
Figure             tt      ss_cold  ff_hot
=================  ======  =======  ======
amplitude_v        0.261   0.222    0.305
overshoot_pct      21.6    10.7     21.7
ripple_pct         2.13    7.81     0.46
xin_margin_v       0.184   0.411    -0.010
swing_margin_v     0.317   0.451    0.127
=================  ======  =======  ======

The attempts below were made on scratch decks outside the project: the same circuit as amp_envelope
on the schematic netlists, a 1 ns step limit, 160 us, one ngspice thread, read as the amplitude of
each period at 5 us or 10 us intervals. They are not committed.

The plant
   With the regulator replaced by a fixed shift of the bottom limiter's gate (a scratch source, 20 mV
   at tt) modulated by 2 mV, the amplitude at xin answers with 5.6 V/V lagging 100 degrees beyond the
   inversion at 20 kHz, and 0.46 V/V lagging 167 degrees at 80 kHz. The plan expected one envelope
   pole of 17.7 us. The measured plant has two poles near 8 us and 9 us. The second comes from the
   amplifier's own bias: with the bottom limiter cut, the PMOS against its stiff top rail carries more
   than the NMOS, xout moves towards the top rail within microseconds, and xin follows only through Rf
   into C1t (about 19 us). A cut of 20 mV moves the mean of xout by about 0.3 V in that time.

Attempt 1
   Peak follower on xin against a low-threshold replica on xin through a 2 us low-pass, error pair
   into a current diode, cut current through 200 kohm from vbn, loop gain about 2.4 mV of cut per mV of
   amplitude. A limit cycle at every corner: 0.21 V to 0.32 V at tt with a period near 30 us, the cut
   swinging between 0 mV and 70 mV. The cut current loaded the reference, whose vbn fell by about as
   much as the cut, which doubled the loop gain and added the reference's delay.

Attempt 2
   Both detector paths filtered with equal time constants (0.2 us to 2 us), so that a shift of the
   bias of xin reaches both inputs of the pair together, at half and a quarter of the gain, and with
   the peak path filtered slower than the mean to damp the bias mode. A slow oscillation of 40 us to
   60 us stays at tt in every case (for example 0.24 V to 0.29 V at half gain).

Attempt 3 (committed)
   The cut current is handed back to vbn by a mirror, so the reference never carries it. At tt the
   envelope then settles within about 3%, at ff_hot within 0.5% at 0.31 V to 0.34 V, but at ss_cold
   it rings between 0.18 V and 0.28 V. The ring stays with the tail current at a half and three
   quarters of its value (0.20 V to 0.27 V), so it is not simply too much gain.

The loop gain that the window needs is set by the cut that ff_hot needs (about 45 mV of the bottom
limiter's gate for 0.28 V, against 0 mV at ss_cold), and the two slow plant poles allow only about a
third of it with 50 degrees of margin. A regulator that acts on the bias as well as on the current,
or a loop with integral action and a start-up clamp, is the next step. It changes the plan of the
regulator, so it needs the design review that a change of architecture gets.

Withdrawn
   The regulator lazosc_alc, its benches amp_envelope and alc_set, its rows and its planned filter
   fault have left the product. Their schematic, layout script and decks stay in the project's
   history. The amplitude is not regulated, and the swing margin row is out of reach (Attempts, Swing
   margin at xout).
