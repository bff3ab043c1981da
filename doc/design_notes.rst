Design notes
============

Each design failure met while building the channel is kept here with its cause and its fix.

Reference
---------

Operating point in the off state at ff_hot
   The operating point of the reference benches at ff_hot settled in the zero-current state, so the
   started current that the settling time is judged against was missing. A nodeset near the started
   state (vbp one volt below vdd) now steers the solution, and the bench still refuses a solution with
   less than 1 uA in the bottom limiter.

Settle flag fell early
   The first settle flag copied vbp through a small device and a small capacitor, and released the
   amplifier while the current was still rising. The copy is now narrow and long (w = 0.42 um,
   l = 8 um) and charges a 12 um by 12 um MIM capacitor, which puts the flag about 2.5 us after the
   start-up release.

Current dip when the flag latched
   The gate charge of the flag copy kicked vbp when the flag latched, and the limiter current dipped.
   The small gate of the long, narrow copy fixes this too.

Mismatch of the reference mirror
   With a w = 4 um, l = 2 um PMOS pair the current of the bottom limiter had a mismatch sigma of 6.2%.
   The pair is now w = 16 um, l = 8 um, the same W/L over sixteen times the area.

Mismatch of the limiter current
   With the pair fixed, the bottom-limiter current still had a sigma of 5.0% at tt, 5.8% at ss_cold
   and 4.4% at ff_hot (ref_enable, 30 samples, iref_ua), against the 3% budget of the plan. The unit
   NMOS (w = 10 um, l = 1 um) and the limiter that copies it run in weak inversion, where a threshold
   step dVth moves the copied current by dVth / (n UT), about 3% per millivolt. No arrangement of the
   layout cancels this random part, so the unit is now w = 20 um, l = 2 um, four times the area at the
   same W/L, and the K device and the limiter are built from the same finger. The sigma is now 2.7% at
   tt, 3.2% at ss_cold and 2.4% at ff_hot (same bench and samples, schematic).

Current lost at ss_cold with the longer unit
   At l = 2 um the reference gives 2.8% less current at ss_cold than at l = 1 um (6.80 uA against
   7.00 uA in the limiter), so the negative resistance at ss_cold fell from 1614 ohm to 1566 ohm and
   the worst of 30 samples was 1491 ohm. The limiter now has sixteen unit fingers (9.6 uA at tt), which
   gives 1650 ohm at ss_cold with the worst sample at 1567 ohm (negres, schematic). The top limiter is
   w = 80 um to keep its ratio near 1.3. The swing margin at ff_hot falls from 26 mV to 22 mV with the
   larger current (channel, ff_hot, schematic), and that row stays open.

Overshoot of the start-up kick
   A short kick device pushed the current to nine times its final value before the release. The kick
   device is now 16 um long, so the overshoot is small and the start-up needs about 1.1 V of supply.

Vectors lost across analyses
   A ``let`` vector made before ``tran`` is gone after it, because the new plot becomes current. The
   started current is carried across in a shell variable (``set iref_value = "$&iref"``).

Amplifier
---------

Bottom limiter without headroom at ss_cold
   With a regular-threshold PMOS in the inverter, Vsg at the core current is about 1.1 V at ss_cold,
   which leaves the bottom limiter out of saturation at 1.7 V. The inverter PMOS is pfet_01v8_lvt.

Negative resistance at ss_cold with a 5.25 pF load
   With a series load of 5.25 pF the negative resistance at ss_cold fell under 1.5 kohm. The series load
   is 4.8 pF, and the oscillation moves to about 3.72 MHz at typical.

Swing at xout against the top rail
   With C2t at 1.6 times C1t and a 6 uA core, xout came within 22 mV of the top rail at typical
   (channel, tt, schematic). The amplitude at xin is set by the gm margin, and the class-C conduction of
   the PMOS lifts the mean of xin and xout towards the top rail, so the only lever left is the ratio of
   C2t to C1t, with the core current raised to keep the negative resistance, and the Vsg of the PMOS.
   C2t is now four times C1t, the core runs at 9 uA (fifteen reference units) and the PMOS is
   w = 50 um, which gives 0.20 V at typical. The margin is still 27 mV at ff_hot, as recorded under
   Attempts, Swing margin at xout.

Settle switch that barely conducts
   xin sits 1 V to 1.5 V above vss, where an NMOS switch with its body on vss hardly turns on. The switch
   is a low-threshold PMOS driven through a small inverter.

Regulator
---------

Reference loaded by the cut
   The first regulator drew its cut current from vbn through the 200 kohm cut resistor. vbn then fell
   by about as much as the cut (38 mV against 33 mV at tt), which doubled the loop gain and put the
   reference's own delay in the loop, and the envelope went into a limit cycle. The cut current is now
   copied and handed back to vbn by a PMOS mirror, so the reference carries no load from the
   regulator.

Bias shift read as amplitude
   With the peak follower on xin and the replica on a 2 us low-pass of xin, a rise of the bias of xin
   after a cut reached the peak path at once and the mean path late, read as more amplitude and cut
   further. Both paths now have filters of about the same time constant.

Filter charge slowing the hold
   A 4 pF filter capacitor behind the 1 pF hold had to discharge through the hold's 30 nA sink, so the
   detected peak fell at 4 mV/us while the amplitude fell, and the cut stayed on until the amplitude
   collapsed (0.16 V at ss_cold). The filter capacitor is now 1 pF behind 500 kohm.

Lossy mean filter
   A 200 kohm mean filter from xin to a capacitor costs about 270 ohm of negative resistance
   (1 / (w^2 C1t^2 R)). The filter is now 2 Mohm of poly with a 10 um by 10 um capacitor, under 30 ohm.

Ringing loop
   The regulated envelope rings at ss_cold and settles about 3% at tt, because the plant has a second
   slow pole from the amplifier's self-bias through Rf into C1t. The attempts and the plant's measured
   response are under Attempts, Amplitude regulation loop. The regulator is therefore not yet wired
   into lazosc_channel, which still runs its bottom limiter from vbn.

Peaks of xin with the cut
   The plan took the bias of xin as fixed under regulation. It rises as the bottom limiter is cut,
   because the PMOS works against a stiff top rail, so at ff_hot the peaks of xin stay at vdd over the
   whole amplitude window (Attempts, Peaks of xin inside the supply rails, regulated).

Layout
------

MIM capacitors beside met3 tracks
   Magic's capm.11 flagged all three capacitors of the regulator, because the met3 tracks that feed
   them ran 1.0 um from the capacitor layer. The capacitors now sit 1.6 um above the vss track.

Low-threshold replica
   The shared drawing functions have no low-threshold NMOS, so the regulator's replica fingers are
   drawn as regular NMOS with the lvtn layer added over them in the top cell, which LVS reads as
   nfet_01v8_lvt.

Buffer stage without poly bars
   tools/sidewall.py refuses a netlist with no res_high_po bar, and lazosc_sqbuf has none, so its
   extracted netlist is Magic's own, copied by the Makefile.

Measurements
------------

Envelope ripple from the sampling grid
   Half the peak-to-peak of each period, as the channel bench takes it, read 1.2% of ripple on a clean
   synthetic sine sampled at 2 ns, because the sampled peaks fall at another phase in each period.
   The envelope bench fits the fundamental, an offset and a slope in each period instead, which reads
   under 0.2% on the same sine.

Benches
-------

Noise referred through the motional port
   A bench that drives current into the motional port and refers the output noise to xin counts the
   drive's own path through C2t and reads about two thirds of the true input noise. xin is now driven
   from an AC voltage source through a 1 F capacitor, and ngspice's input-referred noise of that source
   is reported.

Amplitude still moving at the gate
   The start-up time was taken against the mean amplitude of the last 10 us before the gate, which a
   slowly growing envelope would under-read. The measurement now fails unless that mean is within 1% of
   the mean of the 10 us before it.

Operating point with the reference off
   In 4 of 30 mismatch samples at ff_hot, the operating point of the negative-resistance bench settled
   with the reference off and its start-up latch already released, so the amplifier sat at 0 V and
   read about 8 ohm. This is a second DC solution that the start-up sequence never reaches from en. The
   benches that start from an operating point (negres, noise, amp_loop) now steer vbn and vbp to the
   running state with a nodeset, and give no figure when vbn is under 0.2 V.

Halved time step
   The channel deck stopped at the start edge with "XSPICE time is behind vtime" from d_cosim when the
   step limit was halved to 0.25 ns. The record of the step was therefore made on two copies of the
   deck that stop at 159.9 us, before the start, with the step limit at 0.5 ns and at 0.25 ns
   (``signoff sim`` at tt on the schematic netlist). Measured with the channel bench's own envelope
   and settled-level functions, both runs give a start-up time of 77.004 us, equal to within one
   oscillation period, which is the resolution of the measurement. The frequency over 140 us to
   159 us is 3.72058 MHz and 3.72061 MHz, and the amplitude 0.4136 V and 0.4143 V.

Operating point in the off state at the crossings
   At fs, 1.9 V, 70 C the operating point of negres, noise and amp_loop settled with the reference
   off in spite of the nodesets on vbn and vbp, and ref_enable found no started point in 2 of 30
   samples. A nodeset that is 0.1 V away from the real vbn (0.52 V there) lets the solution fall into
   the zero-current state. Every bench that starts from an operating point now also sets the start-up
   latch and settle nodes, and solves the operating point again from other values of vbn (0.35 V to
   0.65 V) until the reference runs, and says in one line when none does.

Error instead of a plain line in ref_enable
   When ref_enable found no started operating point, its last check still read the settle-flag time,
   which only exists after the transient, and ngspice stopped with "vector tflag is not available".
   The check is now nested under the test that the transient ran.

Layout
------

Implant gap at the kick devices
   In the reference the implant of the kick devices' tap strip stood 0.16 um from the implant of the
   logic rail's tap, under the 0.38 um that the kit's deck allows (psdm.1). The two implants are now
   one rectangle.

Notch between two MIM plates
   The 3 um and 12 um capacitors of the reference first had bottom plates that met with a notch, which
   the kit's deck read as a plate spacing (capm.2b). One met3 rectangle now covers both plates.

Short gate bars in the mirror row
   The gate met1 of the shared device-drawing function stops short of the outer diffusion strips, by
   0.125 um on the mirror row, so a straight tie from the vbp strip to the gates missed. The reference
   script extends the gate metal where a gate meets its drain.

Tap strips meeting the guard ring
   In the amplifier, the tap strips that ran into the guard ring put their contacts too close to the
   ring's own (mcon.2 in Magic, ct.2 in the kit's deck), and stopping them short left a 0.15 um gap in
   the p+ implant (psdm.1). The strips now stop 0.4 um short, join the ring on met1, and the implant
   gap is filled.

Model bins of the drawn fingers
   The reference's K device was drawn as eight fingers of w = 20 um and its PMOS pair as fingers of
   w = 4 um, while the schematic had one device of each total width. The kit's models are binned by
   finger width, so the extracted reference gave a different vbp, and the top-limiter ratio fell from
   1.28 on the schematic to 0.95 at ss_cold (ref_loop, schematic limiter copy against the extracted
   reference), which hands the core to the top limiter. The schematics now write every matched or
   mirrored device finger by finger as drawn, the reference benches load the reference with the
   limiters finger by finger, and the top limiter is twelve fingers of w = 10 um (ratio 1.39 at
   ss_cold, schematic and extracted alike).

Limiter wider than its taps and rails
   Widening the amplifier's limiters left the outer source strips of the bottom limiter beyond its tap
   strips and the leftmost drain of the top limiter beyond the vtop rail, and LVS found them open. The
   tap strips and the rail now follow the device width.

Negative resistance lost to the extraction
   With the three cells extracted, the negative resistance at ss_cold fell from 1630 ohm to 1440 ohm,
   with the worst of 30 samples at 1358 ohm. The amplifier's own share was 128 ohm, of which the MIM
   arrays took the most: Magic adds about 0.095 fF/um2 between the top-plate metal and the bottom
   plate on top of the capacitor itself (0.22 pF on xin and 1.06 pF on xout in all). The squarer's
   first stage took 51 ohm and the reference 24 ohm. C1 and C2 are now trimmed by the capacitance that
   the extraction finds on their nodes (units of 21.35 um and 25.865 um), so that C1t and C2t keep
   their values, and the bottom limiter has eighteen unit fingers (10.5 uA at tt). The negative
   resistance at ss_cold is now 1699 ohm, with the worst sample at 1610 ohm (negres, extracted).

Squarer self-bias loop with the poly sidewalls
   With the sidewall capacitance added along the squarer's 4.6 Mohm feedback resistor, the resistor
   became a distributed line whose own delay sits near the loop's crossover, and the phase margin of
   the first stage's self-bias loop fell from 69 degrees to 32 degrees at ss_cold (squarer_loop on the
   extracted netlist). A capacitor from mid to the gate restored the margin but, multiplied by the
   stage's gain, cost 280 ohm of negative resistance at ss_cold, so it was not kept. The crossover
   follows the first-stage gain times the line capacitance over the coupling capacitance, so the
   coupling capacitor is now three times larger (four units of 38.1 um, 11.6 pF). The margin is
   64 degrees at ss_cold and 60 degrees at sf, 1.7 V, -20 C, and the negative resistance is unchanged
   (1690 ohm at ss_cold), because the stage's input is resistive far above the coupling capacitor's
   reactance.

Poly sidewall capacitance in no netlist
   The kit's res_high_po model holds only the area capacitance of a bar over field oxide, half at each
   end, and Magic's extraction gives nothing over a resistor body, so about 44 fF of sidewall
   capacitance for each 400 um bar was in no simulated netlist. ``tools/sidewall.py`` adds it at the
   perimeter value of Magic's own extraction rules for poly over field (55.27 aF/um), half at each
   end of each bar, and the configurations sign off on that netlist (``make extracted``). The
   extraction of a lone 400 um bar (the device test cell) shows 0.59 fF at each head and no body
   capacitance.

Counter
-------

XSPICE instance named with a d
   The first cosimulation deck named the digital-to-analog bridge ``dbridge``, and ngspice read it as a
   diode with no model. XSPICE instances must start with ``a``, so the bridges are named ``abridge`` and
   ``adac``.

Clock that starts or stops inside the gate
   An osc_clk that first appeared after the gate opened, or paused inside it, gave a short count with
   no_clock clear, because only the end of the gate was acknowledged. The gate now opens only once both
   edge counters have left their cleared state, and each edge domain sends a heartbeat that toggles
   every 8 of its edges. A heartbeat that stays still for 4 clk_ref cycles inside the gate sets
   no_clock.

Heartbeat aliasing
   The first heartbeat toggled every 2 edges, so at 3.6 MHz its levels lasted about half a clk_ref
   cycle and the samples aliased into long still runs, which set no_clock on a running clock. A beat
   level must outlast a clk_ref cycle, so the beat toggles every 8 edges, which holds from 3 MHz to
   7 MHz.

Stale running flag at the start of a gate
   The flag that says both edge counters are running still showed the previous gate for one clk_ref
   cycle after the clear, so the gate opened on a stopped clock. The flag is ignored in the first cycle
   after the clear.

Serial output undefined after reset
   sdo took its value from a bit index that is only defined once cs_n has been high, so it read as
   unknown in Icarus after reset. sdo is held low while cs_n is high.

Serial bit index unknown on the first read
   With rst_n held low and cs_n high from time zero, and no edge on either, the bit index was never
   cleared, because its clear was the edge of ``cs_n | ~rst_n``. Every sdo bit of the first read after
   reset was unknown in Icarus (21 unknown outputs in the reset test). The index is now cleared by a
   clk_ref register that is set while the reset is asserted and otherwise follows the synchronised
   cs_n, so it lifts by the third clk_ref edge after cs_n falls, inside the 4 cycles that sclk waits.

Model
-----

Enable edge read twice in the same time step
   The first model kept the time of the en edge in a block of its own. Where the oscillator's block
   woke first on that edge it read the old time, skipped the settling wait and grew from zero for
   ever, so a model enabled more than the settling time after time zero gave no edge. The counter
   bench found it. The oscillator's block now takes the time itself after it wakes on en.

Edges after the end of the cycle
   The squarer's delay, about 150 ns with the inversion counted in, is more than half a period, so the
   falling edge fell after the end of the cycle, the wait to the next cycle became negative and Icarus
   waited for ever. Both edges are now placed modulo the period, in time order, and every wait is made
   against an absolute time and skipped when that time has passed.

Parameter values rejected by iverilog
   iverilog rejects a value such as ``np.float64(6.1e-12)`` given with -P, reports an error and still
   writes the program, which then ran with a mix of given and default values and hung. The bench now
   writes plain floats, fails on any error in the compiler's output, and the testbench stops itself
   after 100 ms of simulated time.

Impedances lost between the two AC runs
   The small-signal deck printed the four impedances after its second AC run, and the first run's
   vectors were gone with its plot, so the bench found no z11. Each pair is now printed right after
   the run that makes it.

Transistor oscillation too short
   Started by a current held in Lm, the oscillation overshoots by about a quarter and decays back
   with a time constant of about 11 us, so after 40 us it had not yet stayed within 2% of its final
   amplitude for 10 us and the bench gave no figure. The run is now 70 us long. At ss_cold, the
   slowest corner, the envelope settles at 46 us, which leaves 24 us for the frequency.

Frequency read from rising edges alone
   The squarer's self-bias settles with a 50 us time constant, and its trip point drifts across the
   first tens of microseconds of the transistor oscillation. Rising-edge timing then moved by up to
   500 ppm between 10 us windows while the mean of the rising and falling edge frequencies moved by
   under 100 ppm. The transistor frequency is taken as that mean, because a drifting trip point moves
   the two kinds of edge in opposite directions.

Pair
----

Shared ground between the channels
   With one vss for the whole pair and each supply line through 1 ohm and 1 nH, channel A's supply
   current bounced the shared ground by about 20 uV at its frequency, and 10.7 uV of it appeared
   across channel B's quiet pins (crosstalk at tt, one direction, against 3.2 uV with ideal supplies).
   Each channel now has a supply pair of its own and the reference a third, which took the voltage
   across the quiet pins to 4.7 uV and the lock range to 0.47 ppm at tt, 0.86 ppm at ff_hot.

Bias lines shared at the oscillation frequency
   With the supplies apart, what was left reached channel B through vbn and vbp: channel A's limiter
   gates couple its virtual rails' ripple into the shared lines, whose impedance at 3.7 MHz is set by
   the gate capacitance of both channels' limiters. A res_high_po bar of 250 kohm in series with each
   channel's vbn and vbp makes, with that channel's own limiter gates, a low-pass filter at each end
   of the path. On the schematic pair at ff_hot the voltage across the quiet pins fell from 9.6 uV to
   0.25 uV.

Trapezoidal ringing on the drawn pair
   On the extracted pair the quiet channel's pins began to ring after 10 us of the crosstalk run, up
   to 41 mV peak to peak by 14 us, while the number of time steps per microsecond grew sixfold, and
   the tone at the oscillating channel's frequency read 180 uV against 7.7 uV before. The same run
   with the supply inductors at 1 pH, or with gear integration, stayed below 3 mV and read 9.8 uV, so
   the ringing was the trapezoidal rule's own on the 1 nH lines. The crosstalk deck now integrates
   with gear. The same lines also ring physically near 500 MHz with the rail bypass, and that ringing
   crossed the mean of xin several times at each edge, so the bench read 9.2 MHz for the oscillating
   channel. Its rising crossings are now counted with a hysteresis of a tenth of the swing.

xin across the bias lines of the drawn pair
   In the first drawing of the pair, xin left each amplifier across its own bottom-limiter gate line
   and added 0.23 fF from xin to vbn, the largest coupling of a sensor pin to a shared line. xin now
   leaves the amplifier below that line, and the extraction holds 0.28 fF from xin to the channel's
   own filtered vbn and none to the shared one.

Counter rerun in the operating-point search
   The pair bench first searched for its operating point with ``op`` and ``reset`` in a loop, as the
   other pair benches do, and d_cosim then refused to run Icarus a second time ("This VVP simulation
   has already run"), so the counter stayed silent. The pair bench now runs its transient once from
   the nodesets of the started reference and refuses the run afterwards if it started with the
   reference off.

Read before the result was latched
   The pair counter holds busy for 17 clk_ref cycles for a 10-cycle gate (start synchronisation,
   the wait for both edge counters to run, the acknowledgement), as the single-channel counter does.
   The first pair bench pulled cs_n low 17 us after start, while busy was still high, so the shadow
   copy held the reset result and both counts read 0. The read now starts 21 us after start.

Common pull read from a moving bias
   The bias of xin still rises by millivolts per microsecond for tens of microseconds after the start
   and after the supply step, and a frequency taken from the rising crossings of the window's mean
   level moves with it: about 100 ppm for 1 mV/us at 0.43 V of amplitude. At tt the pair's channels
   read 61 ppm of pull that way and 42.5 ppm from the mean of the rising and falling crossing
   frequencies, which cancels a linear drift of the level. The pair's pulling bench reads both kinds
   of crossing, and so does the single channel's (Attempts, Common supply pull).

Supply current read too early
   The first pair bench gated from 7 us to 24 us after a release of the arm currents near 88 uA,
   while the amplitude still came down from 0.57 V, and read 30.8 uA. With the arm currents cut to
   67 uA at tt, a start from an en edge still read 32.5 uA over a later gate, because the 100 pF
   bypass of each virtual rail charges through the limiters for about 80 us after en, which drew
   15.6 uA a channel against 12.4 uA once settled. The pair bench now starts from the operating point
   with the rails charged, where the pair settles at 26.4 uA by 20 us.

Flow
----

Flow steps out of order under a calling make
   In CI the flow bench runs under ``make -k -j 4 signoff``, whose -j and -k reach the flow's own make
   through MAKEFLAGS. The flow's steps then ran side by side, a step's side output such as
   2_1_floorplan.sdc had no rule of its own, and the flow stopped after the floorplan, so the bench
   gave no figure. flow/run.sh now drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow's
   make. Under ``MAKEFLAGS="-k -j4"`` the old script stopped in the same way in a copy of the tree,
   and the new one gives the same figures as a run alone.
