Design review
=============

The plan was reviewed before design work began, by reading and by hand calculation against the
specification, and a second reading of the plan added cases 13 to 16. No simulator was run for the
review itself. Each finding below is a failing case with its severity, the fix taken into the design, and
the bench, row or test that covers it. Where the part is not built yet, the case is carried on the open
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
     - Core current 6 uA and at least 100 pF per rail.
     - negres; model_agreement (not built yet)
   * - 3
     - The amplitude formula left out C0 and assumed square-wave current, so xout clips on the virtual
       rails at ff_hot and the amplitude follows vdd.
     - medium
     - 6 uA core, amplitude 3.8 I / gm_crit, C2t may exceed C1t, and the channel bench prints the swing
       margin at xout.
     - channel (swing_margin_v at every corner); pulling
   * - 4
     - The 300 ppm model agreement is spent by the small-signal network offset, the trapezoidal error and
       70 fF of CL error.
     - high
     - The model solves the full network at gm_crit with large-signal admittances, every frequency deck
       limits the step to 0.5 ns, the transistor frequency is taken after the amplitude settles, and CL
       is known to 40 fF.
     - model_agreement (not built yet); 0.5 ns step in channel and pulling
   * - 5
     - Start-up relied on a simulator kick and left out the bias settling through Rf into C1t (25 us at
       ss_cold), so 150 us is missed at 1.3 kohm.
     - medium
     - A switch shorts xin to xout while settle is high, and the channel bench starts the motional
       current at 1 nA.
     - startup_time; a halved-step run of the channel bench (doc/design_notes.rst)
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
     - counter bench cases with osc_clk stopped and absent (not built yet)
   * - 10
     - sdo picking bits of the live latch mixes two results when a gate ends during a read (0x121FF
       becoming 0x12200 reads as 0x12100).
     - medium
     - cs_n is synchronised into clk_ref and the latch is copied to a shadow register when it falls.
     - counter bench read during a gate end (not built yet)
   * - 11
     - A falling-edge counter fed by the rising-edge synchroniser returns the right counts for whole
       values of f T, so the planted counter fault could not fail.
     - high
     - The counter bench adds gates whose f T has a fraction, swept over input phase, and the fault is
       aimed at counter_checks.
     - counter_checks (not built yet)
   * - 12
     - Two saturating 18-bit counters never sum to 2^19 - 1, and wrapping ones overflow silently.
     - low
     - overflow is set from either counter's carry and the sum saturates.
     - counter bench case at 5 MHz with the longest gate (not built yet)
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
     - counter RTL; counter bench case (not built yet)
   * - 16
     - A cs_n high pulse shorter than a clk_ref period can miss the synchroniser, so the next read
       returns the previous result.
     - medium
     - cs_n must stay high for at least 4 clk_ref cycles between reads (port table in the README).
     - counter bench back-to-back reads at that minimum (not built yet)

Checked and found to hold
-------------------------

The review also worked through the negative resistance at typical, the pulling totals, the input noise
with flicker noise, the beta-multiplier loop gain, the supply-current total, the counter widths at the
longest gate, the dual-edge error of one count at 10 us, the core area and the CI run time, and found no
fault in them. Simulated figures for the rows that exist are in the README's results table.
