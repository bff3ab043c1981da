Design review
=============

The plan was reviewed before design work began, by reading and by hand calculation against the
specification, and a second reading of the plan added cases 13 to 16. A reading of the changed
amplifier, counter and benches added cases 17 to 23, and a review of the amended amplifier budget
(9 uA core, C2t at four times C1t) added cases 24 to 32. A reading of the plan's layout, model and
fault sections with the built netlists added cases 33 to 37, and the closure of corners and
mismatch added cases 38 to 41. Case 42 was found in a reading of the counter's reset behaviour
against the reset test. Cases 43 to 45 come from a reading of the plan's amplitude regulator, second
channel and duty-cycled operation with the built netlists. Cases 46 to 57 come from the readings of the
plan after the first regulator was measured, after amplitude regulation was withdrawn, and of the
second matched channel and duty-cycled operation, and cases 58 to 69 from a review of the pair as amended
(supply pairs, bias filters, its counter, benches and faults) against the specification alone. No simulator was run for the reviews themselves. The figures quoted in the fixes come from single-bench runs of ``signoff sim`` on the
schematic netlist.
Each finding below is a failing case with its severity, the fix taken into the design, and the bench,
row or test that covers it. Where the part is not built yet, the case is carried on the open
items list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bottom-rail bypass capacitor to vss sits in depletion at ss_cold (0.2 V to 0.5 V across it), so
       the negative resistance falls under 1.5 kohm in the worst mismatch sample.
     - high
     - The bottom rail is bypassed by a PMOS capacitor to vdd and the top rail by an NMOS capacitor to
       vss, each with more than 1 V across it.
     - negres at ss_cold, neg_resistance_mismatch
   * - 2
     - A 50 pF bypass at 10 uA is a third of the device source resistance UT / I, so gm loses 10% and
       leads by 19 degrees, which shifts the frequency with amplitude.
     - medium
     - At least 100 pF per rail, about a tenth of UT / I (140 pF at the 9 uA core).
     - negres; model_agreement
   * - 3
     - The amplitude formula left out C0 and assumed square-wave current, so xout clips on the virtual
       rails at ff_hot and the amplitude follows vdd.
     - medium
     - Amplitude 3.8 I / gm_crit, C2t at four times C1t (case 18), and the channel bench prints the swing
       margin at xout.
     - channel (swing_margin_v at every corner); pulling
   * - 4
     - The 300 ppm model agreement is spent by the small-signal network offset, the trapezoidal error and
       70 fF of CL error.
     - high
     - The model solves the full network at gm_crit with large-signal admittances, every frequency deck
       limits the step to 0.5 ns, the transistor frequency is taken after the amplitude settles, and CL
       is known to 40 fF.
     - model_agreement; 0.5 ns step in channel and pulling
   * - 5
     - Start-up relied on a simulator kick and left out the bias settling through Rf into C1t (25 us at
       ss_cold), so 150 us is missed at 1.3 kohm.
     - medium
     - A switch shorts xin to xout while settle is high, and the channel bench starts the motional
       current at 1 nA.
     - startup_time; a halved-step run of the channel bench (Design notes, Benches)
   * - 6
     - A self-bias loop broken at the gate with the sensor attached contains the oscillation loop near
       3.6 MHz, and a crossover search past the first crossing reads a margin near zero.
     - medium
     - The phase margin is taken at the first unity crossing below 1 MHz, with its frequency printed.
     - amp_bias_loop (amp_loop.crossover_khz)
   * - 7
     - At 50 mV in, the squarer's first stage gives 0.49 V at ss_cold and a minimum-length second stage
       sits 45 mV off its trip point plus 28 mV of mismatch, against 76 mV allowed.
     - medium
     - First-stage input resistance budgeted, gain of 15 or more with its real load, second stage of the
       first stage's device type and length.
     - duty_cycle_mismatch at 50 mV; sf and fs crossings (not run yet)
   * - 8
     - At K = 4 the beta multiplier drops 48 mV across R, so threshold mismatch moves gm by 4% sigma.
     - medium
     - K = 8 (70 mV) and a large reference pair, 3% sigma budget.
     - neg_resistance_mismatch, ref_enable_mismatch
   * - 9
     - With osc_clk stopped the counter waits for ever for the edge domains, or latches an old count with
       ready set.
     - high
     - Both edge counters are cleared asynchronously at start and released through their synchronisers,
       and the result is latched on the acknowledgement or after 8 clk_ref cycles with no_clock set.
     - counter bench cases absent, stopped_high and stopped_in_gate (counter_checks)
   * - 10
     - sdo picking bits of the live latch mixes two results when a gate ends during a read (0x121FF
       becoming 0x12200 reads as 0x12100).
     - medium
     - cs_n is synchronised into clk_ref and the latch is copied to a shadow register when it falls.
     - counter bench case read_at_gate_end (counter_checks)
   * - 11
     - A falling-edge counter fed by the rising-edge synchroniser returns the right counts for whole
       values of f T, so the planted counter fault could not fail.
     - high
     - The counter bench adds gates whose f T has a fraction, swept over input phase, and the fault is
       aimed at counter_checks.
     - counter_checks (the fraction cases, 72 gates), fault_counter_edge in CI
   * - 12
     - Two saturating 18-bit counters never sum to 2^19 - 1, and wrapping ones overflow silently.
     - low
     - overflow is set from either counter's carry and the sum saturates.
     - counter bench cases overflow_5mhz_65535cycles and after_overflow (counter_checks)
   * - 13
     - A noise bench that drives current into the motional port and refers the output to xin includes the
       drive's own path through C2t and reads two thirds of the true input noise, so 22 nV/rtHz passes.
     - high
     - xin is driven from an AC voltage source through a large coupling capacitor, xout is the output and
       the input-referred noise of that source is reported.
     - noise (amp_noise)
   * - 14
     - settle_us taken against the end of the same run passes a reference that never starts, because 1 nA
       of leakage reaches 90% of its own end value within 10 us.
     - high
     - The final current comes from a separately solved, started operating point of the same sample, and
       the run fails when the current at its end differs from it by more than 5%.
     - ref_enable, ref_enable_mismatch, ref_supply_ramp
   * - 15
     - A result held back while cs_n is low can be cleared by the next start, so the count of that gate is
       lost or replaced by a partial count.
     - high
     - Each result is latched as soon as the end of the gate is acknowledged or times out, whatever cs_n
       does. The shadow register protects the read in progress, and busy stays high until the latch.
     - counter bench case start_cs_low (counter_checks)
   * - 16
     - A cs_n high pulse shorter than a clk_ref period can miss the synchroniser, so the next read
       returns the previous result.
     - medium
     - cs_n must stay high for at least 4 clk_ref cycles between reads (counter port table of the overview).
     - counter bench case back_to_back, three reads with cs_n high for exactly 4 cycles (counter_checks)

   * - 17
     - The start-up time was taken against the mean amplitude of the 10 us before the gate, while the
       envelope could still be creeping, so a slow start-up would read short.
     - high
     - The channel measurement fails unless that mean is within 1% of the mean of the 10 us before it.
     - channel (startup_time); tests of the measurement
   * - 18
     - With C2t at 1.6 times C1t and a 6 uA core, the swing at xout came within 22 mV of the top rail at
       typical and crossed it at ff_hot, and no row judged the swing margin.
     - high
     - C2t is four times C1t with the series load kept at 4.8 pF, the core runs at 9 uA to keep the
       negative resistance, and the inverter PMOS is narrow (w = 50 um) to leave room under the top
       rail. The swing margin of 0.1 V is a row of the project's own configuration.
     - channel (swing_margin, every corner)
   * - 19
     - An osc_clk that first appears inside the gate, or pauses inside it for a few microseconds, gives
       a short count with no_clock clear, because only the end of the gate was acknowledged.
     - medium
     - The gate opens only once both edge counters run, and a heartbeat from each edge domain sets
       no_clock when it stays still for 4 clk_ref cycles inside the gate.
     - counter bench cases late_4us, late_12us, pause_1us and pause_8us (counter_checks)
   * - 20
     - sdo comes from a bit index that is undefined until cs_n has been high, so it reads as unknown
       after reset in Icarus.
     - medium
     - sdo is held low while cs_n is high, and the bit index is cleared from a clk_ref register
       (case 42).
     - reset test (counter_reset)
   * - 21
     - A start pulse shorter than a clk_ref period can fall between two clk_ref edges and be lost.
     - low
     - start must stay high for at least 2 clk_ref cycles (counter port table of the overview).
     - counter bench, every case starts with a 3-cycle start pulse (counter_checks)
   * - 22
     - ready still shows the previous result for a few clk_ref cycles after start, until the start is
       accepted, so a host that polls ready at once reads an old result.
     - low
     - The host waits for busy before it watches ready (counter port table of the overview).
     - counter bench, every case waits for busy before ready (counter_checks)
   * - 23
     - A settle flag that never falls leaves the amplifier shorted, yet the settling rows of the
       reference would still pass on the current alone.
     - medium
     - ref_enable and ref_ramp give no figure unless the settle flag falls.
     - ref_enable, ref_ramp

   * - 24
     - The bottom limiter copies one 10 um2 reference unit in weak inversion, so its current has a
       mismatch sigma well above the 3% budget, and the worst sample at ss_cold can fall under 1.5 kohm.
     - high
     - The unit is now four times larger (w = 20 um, l = 2 um) and the limiter is sixteen of its
       fingers, which brings the sigma from 5.0% to 2.7% at tt (cases 33 and 38).
     - ref_enable (iref_ua over 30 samples), neg_resistance_mismatch at every corner
   * - 25
     - The top limiter (l = 2 um) mirrors a diode of l = 8 um, so its ratio to the core current depends
       on two model bins, and mismatch could hand it control of the core.
     - medium
     - ref_loop prints the ratio, which a row of the project's own holds to 1.1 or more over mismatch
       at every corner, and the crossings were run too (case 41).
     - top_limiter_ratio; make crossings
   * - 42
     - With rst_n held low and cs_n high from time zero, and no edge on either, the serial bit index is
       never cleared, because its clear is the edge of ``cs_n | ~rst_n``. The first read after reset
       gives unknown sdo bits in Icarus.
     - medium
     - The bit index is cleared by a clk_ref register that is set while the reset is asserted and
       otherwise follows the synchronised cs_n. The reset test gave 21 unknown outputs (every sdo bit of
       the read) before the change and none after it.
     - reset test (counter_reset)
   * - 26
     - With C2t at four times C1t, a load at xin costs 2.9 times more negative resistance than in the
       plan, so the squarer alone may take about 290 ohm.
     - medium
     - No change. The negative-resistance benches carry the squarer and its load, and the row holds at
       every corner (1610 ohm at ss_cold).
     - negres
   * - 27
     - The amplitude at xin follows UT and gm_crit, so it leaves the 0.25 V to 0.5 V window at ff_hot.
     - low
     - No change. The channel gives 0.52 V at ff_hot and 0.26 V at ss_cold. The duty rows cover the
       squarer up to 0.8 V, and the swing margin at ff_hot is listed as open.
     - channel (amplitude_v), duty_cycle
   * - 28
     - At 9 uA the rail bypass is a little under a tenth of UT / I, so gm leads by about 7.5 degrees at
       ff_hot instead of 6.
     - low
     - No change. The negative-resistance and noise rows are simulated with the real bypass and hold at
       every corner. The frequency shift with amplitude belongs to the model.
     - negres, noise; model_agreement
   * - 29
     - The channel supply current looked lower than the sum of the blocks, as if a supply were missed.
     - low
     - Wrong. The figure is the mean of the channel's only supply over 10 us, with the core at 9 uA,
       the reference at 1.1 uA and the squarer making up the rest. The counter input buffer is a bench
       part on a supply of its own.
     - channel (idd_ua)
   * - 30
     - An osc_clk that starts 3 us into a 10 us gate slips inside an 8-cycle window and gives a short
       count with no_clock clear.
     - medium
     - The gate opens only once both edge counters run, and a heartbeat sets no_clock on a pause (case
       19).
     - counter bench cases late_4us and late_12us (counter_checks)
   * - 31
     - A start with gate_cycles of 0 never raises busy, so a host that waits for busy hangs.
     - low
     - The port table says so. The host never starts with gate_cycles of 0.
     - counter bench cases zero_before and zero_cycles (counter_checks)
   * - 32
     - With C2t at four times C1t the frequency moves by about 2.9 ppm per fF at xin, so 70 fF of
       supply-dependent capacitance spends the 200 ppm of the pulling row.
     - low
     - No change yet. The pulling row is 138 ppm at tt, and the model will take C1t from extraction.
     - pulling (supply_pulling, stretch); model_agreement

   * - 33
     - The worst of 30 mismatch samples at ss_cold gives 1470 ohm of negative resistance on the
       schematic, and extraction lowers it by about 0.86% per 100 fF at xin, 0.34% per 100 fF at xout
       and 0.28% per 10 fF between them. The 5% sigma of the limiter current is random mismatch of the
       10 um2 unit, which no layout arrangement cancels.
     - high
     - The unit is w = 20 um, l = 2 um (four times the area), and the K device and the bottom limiter
       are built from its finger; the limiter has sixteen fingers to win back the current that the
       longer unit loses at ss_cold (case 38). neg_resistance_mismatch is judged at all three corners.
       C1 and C2 are trimmed by the capacitance that the extraction finds on xin and xout (0.22 pF and
       1.06 pF, most of it Magic's top-plate term of the MIM arrays), so that C1t and C2t keep their
       values.
     - neg_resistance_mismatch at tt, ss_cold and ff_hot on the extracted netlists
   * - 34
     - The kit's res_high_po model holds only the area capacitance of a bar, half at each end, and no
       sidewall part, which is about three times larger for a 0.35 um bar (about 40 fF for each Rf bar
       of 400 um). If the extraction misses it too, negres and duty read optimistic.
     - medium
     - The extraction of a lone bar shows no body capacitance, so the configurations sign off on the
       project's own netlist (``make extracted``): Magic's extraction with the perimeter capacitance of
       Magic's own rules for poly over field (55.27 aF/um) added, half at each end of every bar. With
       it the squarer's self-bias loop lost its margin, and the coupling capacitor is now three times
       larger (Design notes, Squarer self-bias loop with the poly sidewalls).
     - negres, duty, squarer_loop and every other bench on that netlist; tests of tools/sidewall.py
   * - 35
     - With the start-up kick device on vbn in place of vbp the reference never starts after en, but no
       settling row can fail by a figure, because the benches give no settle time at all. On a supply
       ramp the slip can even start and pass near 10 us.
     - high, for the fault
     - ref_enable and ref_ramp print end_ratio, the current at the end of the run over the started
       operating point's current, held to 0.95 or more by rows of the project's own
       (ref_enable_end, ref_ramp_end). The planted start-up fault is aimed at ref_enable_end on the
       en edge, where the slip gives a ratio near zero.
     - fault_reference_startup in CI
   * - 36
     - A bottom limiter mirrored 1:1 stops the oscillator, so the model's figures would fail only by
       giving no value.
     - high, for the fault
     - The model bench prints the model's own small-signal negative resistance at 3.6 MHz from its
       block-run parameters (2251 ohm, 1691 ohm and 2913 ohm at tt, ss_cold and ff_hot), held to
       1.5 kohm by a row of the project's own (model_neg_resistance), and the limiter-ratio fault is
       aimed at it. With one limiter finger in place of eighteen, in the schematic and the layout
       alike, the row reads 66.6 ohm to 169.1 ohm over the corners in the CI run, the model does not
       oscillate, and the bench still ends without error.
     - fault_limiter_ratio in CI
   * - 37
     - A fault reruns its row at every corner, and the drawn cells add DRC, LVS, extraction and corner
       runs, so CI run one configuration after another would reach 30 to 40 minutes.
     - low
     - The configurations run side by side (``make -k -j 4 signoff``), and the faults sit on short
       benches (ref_enable, and lvs of the amplifier).
     - the CI run (.ci/run on a fresh clone): 24 min 58 s on 8 cores, with the four configurations side
       by side, the model bench at three corners, the flow and the four faults
   * - 38
     - With the unit at l = 2 um the reference gives 2.8% less current at ss_cold, so the nominal
       negative resistance there fell from 1614 ohm to 1566 ohm and the worst of 30 samples to
       1491 ohm.
     - high
     - More limiter fingers: sixteen on the schematic, and eighteen (10.5 uA at tt) once the extraction
       of the three cells had taken a further 190 ohm at ss_cold, with the top limiter grown to keep
       its ratio. The limiter-current sigma is 2.7% at tt, 3.2% at ss_cold and 2.4% at ff_hot, against
       5.0%, 5.8% and 4.4% before (ref_enable, 30 samples, schematic). On the extracted netlists the
       worst of 30 samples at ss_cold is 1602 ohm. The swing margin at ff_hot falls to 22 mV and stays
       open.
     - neg_resistance_mismatch; ref_enable (iref_ua over 30 samples)
   * - 39
     - At fs, 1.9 V, 70 C the operating point of negres, noise and amp_loop fell into the
       reference-off solution in spite of the nodesets, so no figure was printed, and ref_enable
       stopped with an ngspice error in 2 of 30 samples.
     - medium
     - Every operating-point bench sets the start-up latch nodes too and solves again from other
       guesses of vbn until the reference runs, and says in one plain line when none does.
       ref_enable and ref_ramp no longer read the flag time when no transient ran.
     - make crossings, every bench at every crossing with 30 samples where a row has them
   * - 40
     - At the crossings the swing margin is 40 mV at fs, 1.9 V, 70 C and under 0.1 V at two more
       crossings, and the duty cycle at 50 mV with mismatch reaches 54.5% at fs, 1.9 V, 70 C (schematic,
       before the layout).
     - medium
     - No change for the duty cycle, which holds at every crossing. The swing margin stays open with
       its three recorded attempts, and is under 0.1 V at five crossings on the schematic and three on
       the extracted netlists after the corner closure
       (Crossings).
     - make crossings (Crossings); swing_margin listed as open
   * - 41
     - The top limiter (l = 2 um) mirrors a diode of l = 8 um, so its ratio to the core current rests on
       two model bins, and mismatch could hand it control of the core.
     - medium
     - ref_loop prints top_ratio, held to 1.1 or more over 30 samples at each corner by a row of the
       project's own (top_limiter_ratio). The drawn reference showed that the ratio moves with the
       finger width of the model bins (0.95 at ss_cold with the one-line schematic limiter), so the
       schematics and benches now give every matched device finger by finger and the top limiter has
       twelve fingers. The worst over the crossings is 1.29 on the schematic and 1.31 extracted
       (sf, 1.7 V, -20 C).
     - top_limiter_ratio; make crossings
   * - 43
     - The amplitude loop was budgeted on the start-up growth constant (5 us), but near the set point
       the envelope relaxes with 2 Lm / Rm = 17.7 us, so a filter sized on 5 us overshoots by about 24%
       at ff_hot, and a filter ten times too small only makes the loop faster, so a planted fault on a
       small capacitor could move no row.
     - high
     - A fast loop filter (0.5 us), amp_envelope grown from 1 nA of arm current and run to 160 us with
       rows on overshoot and ripple, and the planted fault aimed at a capacitor ten times too large. The
       built loop showed a second slow pole from the amplifier's own bias (Attempts, Amplitude
       regulation loop), and overshoot and ripple are missed, so the fault is not planted yet.
     - amp_envelope (envelope_overshoot, envelope_ripple), both open
   * - 44
     - A bare weak-inversion detector follows n UT, and with finite loop gain ss_cold settles low and
       ff_hot high, which spends the 0.23 V to 0.32 V window and brings the peaks of xin within 0.1 V
       of vdd. A flag on the size of the cut would rise before the loop settles.
     - high
     - The set point comes from a regular-threshold peak follower against a low-threshold replica
       (0.11 V that barely moves with process and temperature) plus a density ratio, and ok comes from
       the error amplifier's current, about 40 mV of detector below the set point. The regulator's
       set amplitude is 0.235 V at tt on its own bench. The peaks of xin still reach vdd at ff_hot,
       because the bias of xin rises as the cut grows, which the plan took as fixed.
     - alc_set (set_amplitude) in the regulator's configuration; amp_envelope (regulated_amplitude,
       regulated_xin_margin, regulator_ok); the mismatch rows are not built yet
   * - 45
     - .noise linearises at the DC operating point, and a sine at xin leaves the regulator idle there,
       so the noise bench would print the start-bias noise twice.
     - medium
     - The noise at the regulated bias, reached at DC by a stimulus in the same deck, comes with the
       regulator wired into the channel. Until then the amplifier runs at its start bias, which the
       noise row judges.
     - noise (amp_noise) at the start bias; regulated_noise listed as not built
   * - 46
     - A crosstalk figure taken as the voltage at the quiet channel's xin against the amplitude at xin
       understates the lock range 11 to 30 times, because Adler's relation compares the voltage
       injected in series with the motional arm with the loss voltage Rm Im, the C0 to C1t divider
       makes the voltage across the pins about three times that at xin, and the pulling of both
       directions adds.
     - high
     - The crosstalk bench prints the open-circuit voltage across the quiet channel's pins at the other
       channel's frequency in both directions, and lock_ppm is 1 / 2Q times the sum of each injection
       over the receiving channel's own Rm Im. A first run with one shared ground gave 10.7 uV across
       the quiet pins from the ground's 1 ohm and 1 nH alone, so each channel has its own supply pair
       (Design notes, Pair).
     - crosstalk (lock_range) in the sign-off configuration and on the drawn pair
   * - 47
     - The envelope plant from the bottom limiter's gate to the amplitude has two slow poles near
       17 kHz, the envelope and the amplifier's own self-bias, so the first regulator's fast filter put
       the crossover between them and the loop rang (7.8% ripple at ss_cold, 22% overshoot).
     - high
     - Amplitude regulation is withdrawn from the product. The regulator's attempts are kept.
     - Attempts, Amplitude regulation loop
   * - 48
     - No linear loop holds the first peak within 10%, because at the set point the envelope at ff_hot
       still grows at about 16 mV/us and an integrator sized for margin slews a hundred times slower.
     - high
     - Withdrawn with case 47.
     - Attempts, Amplitude regulation loop
   * - 49
     - The plant's DC gain spreads from about 5 V/V at ff_hot to 13 V/V at tt, so an integral loop
       sized at one corner settles too slowly or loses its margin at the other.
     - high
     - Withdrawn with case 47.
     - Attempts, Amplitude regulation loop
   * - 50
     - Narrowing the inverter PMOS to keep the peaks of xin inside vdd cuts the total gm at ss_cold by
       9% to 11%, which takes the worst mismatch sample of the negative resistance under 1.5 kohm.
     - high
     - The amplifier is not changed. The peaks of xin at ff_hot stay where the limiter current puts
       them, and the project's swing-margin row is out of reach.
     - neg_resistance_mismatch (worst 1602 ohm at ss_cold); swing_margin, out of reach
   * - 51
     - An amplitude flag rises on the way up, when a first gate would read 100 ppm to 250 ppm from the
       settled frequency, and a kept cut applied at en slows start-up to about 165 us at ff_hot.
     - high
     - Readiness for a gate comes from a count of squarer edges and a settle count of clk_ref cycles
       in the sequencer of duty-cycled operation, not from the amplitude.
     - not built yet (sequencer, listed in signoff/pending)
   * - 52
     - An integrating regulator has no DC solution with the oscillation running, so .noise would judge
       the start bias only.
     - medium
     - Withdrawn with case 47. The amplifier runs at its start bias, which the noise bench judges.
     - noise (amp_noise)
   * - 53
     - Levelling the amplitude by the core current raises the input noise at ff_hot from 8.0 nV/rtHz to
       about 13.8 nV/rtHz (15 nV/rtHz with the narrower PMOS), at the specification's limit, and cuts
       the ratio of amplitude to noise 3.5 to 4 times.
     - high
     - The amplitude is not regulated. The swing-margin row of the project (22 mV at ff_hot, extracted)
       stays printed as unmet and out of reach with its three recorded attempts, and every row of the
       specification holds at ff_hot.
     - noise (amp_noise 7.99 nV/rtHz at ff_hot); swing_margin, out of reach
   * - 54
     - A calibrated core bias of whole limiter fingers moves the amplitude at ff_hot by about 40 mV a
       finger, as wide as its window, and its first search takes 500 us or more at ss_cold.
     - high
     - Withdrawn with case 53.
     - Attempts, Amplitude regulation loop
   * - 55
     - A 16-bit gate length and 18-bit edge counters stop at 65.5 ms and 70.5 ms, so a 1 s gate would
       read 524,287 with overflow every time.
     - high
     - The two-channel counter has a 20-bit gate length, 23-bit edge counters, a 24-bit saturating sum
       for each channel and a 52-bit frame. The single-channel counter keeps its 19-bit latch.
     - counter bench (pair_counter_1s_a and _b, pair_counter_carry_a and _b, pair_counter_checks)
   * - 56
     - A symmetric pair without mismatch reads near zero differential pull whatever the design, and
       identical sensors in a drift record would lock and read zero.
     - high
     - The differential pull is judged at every corner and over ten fixed-seed mismatch samples at tt,
       and both the pair benches and the drift record run sensors 2,000 ppm apart. The common pull was
       found to be over-read by the rising crossings of a bias that still moves (Design notes, Pair).
     - pair_pulling (pair_diff_pull, pair_diff_pull_mismatch); make pair-drift (Model records)
   * - 57
     - Two channels cost twice one channel's wall time per simulated microsecond, so pair benches grown
       from the thermal level would double CI's time.
     - medium
     - Every pair bench starts near its final amplitude, the crosstalk runs are 20 us a direction and
       the pair's pulling run 92 us, and start-up stays judged on the single channel.
     - CI run time (README)
   * - 58
     - A falling-edge counter fed by the rising-edge synchroniser always returns an even count within
       one of the right one, so against a limit of one count it is caught only at some input phases,
       and never where f T is a whole number or a whole number and a half.
     - high, for the fault
     - The pair counter bench sweeps gates whose f T has a fraction over three frequencies, three duty
       cycles and eight input phases against the exact edge count of each case, which the fault
       misses in 52 checks in the CI run.
     - fault_pair_counter_edge on pair_counter_checks
   * - 59
     - A stimulus clock toggled by a fixed delay at 1 ps resolution loses up to 6 ppm over a 1 s gate
       (84 counts at 7 MHz), so a right counter would fail the 1 s rows.
     - medium
     - The pair counter bench computes each edge time from its index, so the frequency is exact, and
       returns 7,200,000 at 3.6 MHz over 1 s.
     - pair_counter_1s_a and _b, pair_counter_carry_a and _b
   * - 60
     - The pair's pulling windows sit 20 us to 40 us after the step, inside the 17.7 us envelope
       relaxation, so each channel's pull is not fully settled, and a drift that differs between the
       channels through mismatch enters the differential figure.
     - medium
     - Not fixed in CI, where the run is kept to 92 us. Each frequency is the mean of the rising and
       falling crossing frequencies, which removes the bias drift's share. With the supply held at
       1.8 V the same windows read -3.4 ppm of each channel at 27 C, -19.0 ppm at -20 C and +14.5 ppm
       at 70 C, so each channel's printed pull carries that much settling, and 0.07 ppm to 0.42 ppm on
       the difference (make pair-drift, nominal runs), which is the floor of the judged figure. The
       mismatch samples judge what is left.
     - pair_diff_pull, pair_diff_pull_mismatch
   * - 61
     - An arm current released while the settle switch still shorts xin to xout discharges through the
       switch, so a pair bench would turn into a partial start-up.
     - medium
     - Every pair bench starts from the operating point with the reference running and settle low,
       and the pair bench refuses a run that starts with settle high or vbn under 0.3 V.
     - pair, crosstalk, pair_pulling
   * - 62
     - Nothing shows that the crosstalk bench resolves microvolts on nodes near 0.9 V, 200 times under
       the default Newton tolerance, so a numerical floor could fail a good pair or hide a bad one.
     - medium
     - Before the bias filters, the drawn pair at ff_hot read 9.84 uV into the quiet channel with gear
       integration and 9.78 uV with the trapezoidal rule and the supply inductors at 1 pH, and the
       schematic pair 9.59 uV. A known-answer run at tt with 1 fF added between xin_a and xin_b read
       66.6 uV and 3.54 ppm a direction, against a hand estimate of about 3.4 ppm (``signoff sim`` of
       a copy of the crosstalk deck, schematic pair, not in CI).
     - crosstalk; runs recorded in Design notes, Pair
   * - 63
     - The capacitance-only extraction has no element between the substrates of the two channels, so
       two guard rings abutted would read the same lock range as two rings far apart.
     - medium
     - Not fixed. The bench says that the substrate is extracted as capacitance only, and the MIM
       bottom plates of C1 and C2 are on each channel's own ground, which keeps the largest plate
       capacitance off the shared substrate. A substrate resistance network is not simulated.
     - crosstalk on the drawn pair (lock_range), with the limitation stated
   * - 64
     - Over a 10 us gate the two channels' counts differ by 0.15, so a swap of clk_a and clk_b or of
       the two words in the frame would pass the pair bench.
     - medium
     - The counter bench drives the channels at different frequencies together, and its exact counts
       from 10 ms on differ by 7 to 720 counts between the channels. The frame decoding of the pair
       bench has its own test with unequal counts in both orders.
     - pair_counter_10ms_a to pair_counter_1s_b; tests/test_pair_post.py
   * - 65
     - Ten mismatch samples of a 92 us pair run and the pair's other benches may take CI past its aim.
     - medium
     - Runs start near the final amplitude and signoff runs the samples side by side. Each pulling
       sample took about 6 min in the CI run, which took 40 min 30 s on 8 cores in all, with the
       channel bench's 16 min a corner as the longest single runs.
     - CI run time
   * - 66
     - Read literally, a supply current taken as the mean of the three supplies gives a third of the
       total, and 1 pF loads on clk_a and clk_b would add 6.7 uA each.
     - medium
     - The bench's figure is the sum of the three supplies' currents averaged over the gate. The 1 pF
       pin loads are on xin and xout only, and each clk drives the counter's input buffer.
     - pair_supply_current
   * - 67
     - The shared reference has no disabled-current row, so a start-up device left on with en low
       would pass every pair row.
     - low
     - A row of 0.1 uA on the reference's own supply pin with en low.
     - pair_disabled_ref
   * - 68
     - The counter's overflow flag could never be set if the edge counters wrapped, and three sequences
       were not checked: one channel starting during the other's lone gate, both inputs absent, and a
       channel stopping inside a gate.
     - low
     - The edge counters carry into overflow and the sum saturates; the bench drives 8.5 MHz over the
       longest gate, where channel a saturates and channel b stays exact, and covers both inputs
       absent, a stop inside the gate and late starts of 4 us and 12 us.
     - pair_counter_checks
   * - 69
     - vbn and vbp are referenced to the reference's vss and vdd but act against each channel's own
       supply pins, so a difference between the pins moves that channel's limiter current by about
       2.7% per millivolt on the NMOS side.
     - low
     - The datasheet asks that the three supply pairs be joined at the package with less than 0.5 mV
       between them at the channels' currents.
     - Datasheet, Pins

Checked and found to hold
-------------------------

The review also worked through the negative resistance at typical, the pulling totals, the input noise
with flicker noise, the beta-multiplier loop gain, the supply-current total, the counter widths at the
longest gate, the dual-edge error of one count at 10 us, the core area and the CI run time, and found no
fault in them. Simulated figures for the rows that exist are in the results table of the overview.

The review of the amended budget also worked through the pulling total (3.715 MHz), the typical
amplitude, the loss to Rf, the headroom at ss_cold and 1.7 V, the noise estimate, the supply total, the
drive of the settle switch, the counter widths at the longest gate and the dual-edge error of a 10 us
gate, and found them to hold.
