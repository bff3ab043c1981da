# lazosc

lazosc is a SKY130 interface IP for a wearable volatile-organic-compound monitor. It sustains the
oscillation of a 3.6 MHz CMUT resonant gas sensor and turns it into a digital frequency count. A
self-biased Pierce inverter, current-limited at both ends from a beta-multiplier reference with its own
start-up, keeps the sensor oscillating near 3.71 MHz. A squarer makes the sine rail to rail, and a
dual-edge counter counts both edges over a gate timed by a 1 MHz reference clock and returns a 19-bit
result through a serial port. The main figure is the amplifier's input noise at resonance, because it
sets the smallest frequency shift, and so the smallest adsorbed mass, that can be seen.

```
              sensor (off chip)
           +------[ BvD ]------+
           |                   |
  xin -----+----+--------------+----- xout
           |    |   lazosc_amp  |
           |  +-+---[ Rf ]------+-+
           |  |    top limiter    |       vbp
           |  +-|>o- inverter ----+  <-------------+
           |       bottom limiter    <--------+    |
           |     C1           C2         vbn  |    |   settle
           |                                  | lazosc_ref (beta multiplier,
           |                                  |  start-up, enable, settle flag)
           +--> lazosc_squarer --> clk --> lazosc_counter --> sdo
               (sqin: coupled, self-biased;      (gate timer, dual-edge counters,
                sqbuf: inverters)                 19-bit latch, serial port)
```

lazosc_pair reads two sensors of one design over one gate, so that the difference of the two counts
cancels what the interface and the gate add in common: the pulling through the load capacitors, the
amplifier's phase, and their drift with temperature and supply. Channel A carries the coated membrane
and channel B the uncoated reference. One reference serves both channels, each channel has its own
supply pair, and each channel takes vbn and vbp through its own 250 kohm bar, which with that
channel's limiter gates keeps each channel's ripple off the shared bias lines.

```
        sensor A                                                 sensor B
     xin_a   xout_a                                           xin_b   xout_b
       |       |                                                |       |
   +---+-------+---+                                        +---+-------+---+
   | lazosc_amp A  |<-- vbn_a --[250k]--+--[250k]-- vbn_b -->| lazosc_amp B  |
   |               |<-- vbp_a --[250k]--+--[250k]-- vbp_b -->|               |
   +---+-----------+                    |                   +-----------+---+
       |  vdd_a, vss_a       lazosc_ref (vdd, vss):              vdd_b, vss_b |
   lazosc_squarer A          vbn, vbp, settle                lazosc_squarer B
       | clk_a                                                      clk_b |
       +--------------------> lazosc_pair_counter <-----------------------+
                      (one gate, two dual-edge counters) --> sdo, 52-bit frame
```

The amplitude is not regulated. It follows the limiter current against the critical
transconductance, from 0.27 V at xin at ss_cold to 0.55 V at ff_hot, the largest that each corner's
current gives. Levelling it by the core current would lower the settled current at ff_hot to about a
third and raise the input noise there from 8.0 nV/rtHz to about 13.8 nV/rtHz, near the
specification's 15 nV/rtHz, while the ratio of amplitude to noise fell 3.5 to 4 times, and no
continuous regulator both settled in time and stayed stable at every corner, because the plant has two
slow poles (the envelope and the amplifier's own self-bias). The regulator that was built and drawn
has therefore left the product, and its history is in Attempts (`doc/attempts/`). Every row of the
specification holds at ff_hot. The project's swing-margin row, 22 mV at ff_hot against 0.1 V, stays
printed as unmet and out of reach.

## Results

The amplifier, the reference, both squarer stages and the pair are drawn. Every bench of
`signoff/lazosc.toml` simulates the extracted netlists of the four leaf cells: Magic's capacitance
extraction with the sidewall capacitance of the poly resistor bars added (`make extracted`). The pair
benches there join those cells by the pair's schematic, so the pair's own wiring is left out and its
four filter bars are schematic devices, and the drawn pair's own configuration runs the pair,
crosstalk, pair pulling and disabled benches again on the flat extraction of the whole pair, at the
three corners without mismatch samples. signoff marks a row "on the schematic" wherever its bench holds the
counter input buffer, a kit cell given as a schematic.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Met |
|---|---|---|---|---|---|---|
| function_typical (10 us gate, count error) | -1 to 1 counts | 0.62 | | | extracted | yes |
| count_error | -1 to 1 counts | 0.62 | -0.24 | -0.52 | extracted | yes |
| startup_time | 150 us or less | 67.9 | 82.0 | 64.0 | extracted | yes |
| supply_current | 50 uA or less | 13.8 | | | extracted | yes |
| neg_resistance | 1500 ohm or more | 2249 | 1690 | 2909 | extracted | yes |
| neg_resistance_mismatch (worst of 30) | 1500 ohm or more | 2157 | 1602 | 2814 | extracted | yes |
| amp_noise | 15 nV/rtHz or less | 7.80 | 7.46 | 7.99 | extracted | yes |
| amp_bias_loop (phase margin) | 45 deg or more | 105.5 | 132.7 | 104.3 | extracted | yes |
| duty_cycle (worst of 50 mV, 0.2 V, 0.8 V) | 45% to 55% | 49.60 | 49.31 | 50.83 | extracted | yes |
| duty_cycle_mismatch (worst of 30, 50 mV and 0.8 V) | 45% to 55% | 50.94 | 48.57 | 51.68 | extracted | yes |
| squarer_bias_loop (phase margin) | 45 deg or more | 65.2 | 63.8 | 68.7 | extracted | yes |
| ref_enable | 20 us or less | 2.28 | 2.88 | 1.87 | extracted | yes |
| ref_enable_mismatch (worst of 30) | 20 us or less | 2.29 | | | extracted | yes |
| ref_supply_ramp | 20 us or less | 9.79 | 10.73 | 9.05 | extracted | yes |
| ref_loop_gain | 0.7 V/V or less | 0.333 | 0.340 | 0.331 | extracted | yes |
| supply_pulling (stretch, two settled runs at 1.7 V and 1.9 V) | 200 ppm or less | 48.1 | 55.0 | 41.4 | extracted | yes |
| swing_margin (a row of the project, from the architecture budget) | 0.1 V or more | 0.161 | 0.409 | 0.022 | extracted | no, out of reach |
| ref_enable_end (a row of the project) | 0.95 or more | 1.000 | 1.000 | 1.000 | extracted | yes |
| ref_ramp_end (a row of the project) | 0.95 or more | 1.000 | 1.000 | 1.000 | extracted | yes |
| top_limiter_ratio (a row of the project, worst of 30) | 1.1 or more | 1.45 | 1.33 | 1.52 | extracted | yes |
| model_lm_step (shift of the 10 ms count for 1% of Lm) | -0.51% to -0.49% | -0.4947 | -0.4957 | -0.4966 | model, from extracted block runs | yes |
| model_agreement (model against transistors) | 300 ppm or less | 19.3 | 31.8 | 94.7 | model and extracted | yes |
| model_neg_resistance (a row of the project, the model's own at 3.6 MHz) | 1500 ohm or more | 2251 | 1691 | 2913 | model, from extracted block runs | yes |
| counter_1ms, counter_10ms, counter_50ms (exact 3.6 MHz) | 7,200, 72,000, 360,000, each within 1 | 7200, 72000, 360000 | | | Icarus | yes |
| counter_checks (self-checks that failed) | 0 | 0 of 1329 | | | Icarus | yes |
| counter_reset (outputs unknown after reset) | 0 | 0 | | | Icarus | yes |
| flow_setup, flow_hold (worst of slow and fast, 5% derate) | 0 ns or more | 24.89, 0.098 | | | routed counter | yes |
| flow_routing, flow_derate | 0 markers, 5% or more | 0, 5 | | | routed counter | yes |

The pair's rows are the project's own. Each appears twice: in `signoff/lazosc.toml`, on the leaf
cells' extraction joined by the pair's schematic (marked "cells"), and in `signoff/lazosc_pair.toml`,
on the flat extraction of the drawn pair (marked "drawn pair"). The mismatch samples run on the first
only.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Met |
|---|---|---|---|---|---|---|
| pair_count_error_a, pair_count_error_b (10 us gate) | -1 to 1 counts | 0.61, -0.54 | -0.25, 0.60 | 0.48, -0.67 | cells | yes |
| pair_count_error_a, pair_count_error_b | -1 to 1 counts | 0.61, -0.53 | -0.25, 0.60 | 0.49, -0.66 | drawn pair | yes |
| pair_supply_current (both channels, one reference) | 30 uA or less | 26.4 | | | cells; drawn pair 26.4 | yes |
| lock_range (Adler, both directions, supplies through 1 ohm and 1 nH) | 1 ppm or less | 0.015 | 0.011 | 0.027 | cells | yes |
| lock_range | 1 ppm or less | 0.010 | 0.007 | 0.022 | drawn pair | yes |
| pair_diff_pull (1.7 V to 1.9 V step, difference of the two frequencies) | 5 ppm or less | 0.55 | 2.86 | 0.11 | cells | yes |
| pair_diff_pull | 5 ppm or less | 0.59 | 2.84 | 0.09 | drawn pair | yes |
| pair_diff_pull_mismatch (worst of 10) | 5 ppm or less | 0.85 | | | cells | yes |
| pair_disabled_a, pair_disabled_b (en low) | 100 nA or less | 0.58, 0.58 | 0.03, 0.03 | 56.9, 56.9 | cells and drawn pair | yes |
| pair_disabled_ref (en low) | 100 nA or less | 0.06 | 0.04 | 0.35 | cells and drawn pair | yes |
| pair_counter_1ms_a to pair_counter_1s_b (A at 3.6 MHz, B 100 ppm lower) | 2 f T within 1 | 7200/7200, 72000/71993, 360000/359964, 7200000/7199280 | | | Icarus | yes |
| pair_counter_carry_a, pair_counter_carry_b (7 MHz, 1 s) | 2 f T within 1 | 14000000, 13998600 | | | Icarus | yes |
| pair_counter_checks, pair_counter_reset | 0 | 0 of 2256, 0 | | | Icarus | yes |
| pair_flow_setup, pair_flow_hold (5% derate) | 0 ns or more | 23.04, 0.103 | | | routed pair counter | yes |
| pair_flow_routing, pair_flow_derate | 0 markers, 5% or more | 0, 5 | | | routed pair counter | yes |

The channel oscillates at 3.7192 MHz at tt with 0.44 V peak at xin. The real-number model gives
3,719,098 Hz at tt against 3,719,170 Hz for the transistor oscillation of the same network. The logic
rows are judged at one corner, because no process corner bears on a logic simulation, and the flow
times the routed counter at its own slow and fast Liberty corners (ss, 1.60 V, -40 C and ff, 1.95 V,
-40 C, the kit's files nearest the IP's range).

Every figure above comes from the CI run of this revision (`.ci/run` on a fresh clone with an empty
HOME, on 8 cores, green with 100 passed and 0 failed in 40 min 30 s; the documents were brought up to
date after it, and nothing that the run simulates changed), through `signoff run` of
`signoff/lazosc.toml` and `signoff/lazosc_pair.toml`, at the three corners of the specification (tt at
1.8 V and 27 C, ss_cold at 1.7 V and -20 C with high resistors and capacitors, ff_hot at 1.9 V and
70 C with low resistors and capacitors), with mismatch samples at the corners that each row names.
The longest configuration was lazosc, whose rows took 33.5 min and its faults 6.5 min, and the
longest single runs were the channel bench's, about 16 min a corner. The drawn cells are judged on
their own by their configurations of kind analog, in the same CI run:

| Cell | Area | Row on the cell alone (extracted) | tt | ss_cold | ff_hot | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|---|---|---|
| lazosc_amp | 62,221 um2 | neg_resistance, ohm | 2360 | 1751 | 3069 | 0, 0 | match |
| lazosc_ref | 6,381 um2 | ref_enable, us | 2.28 | 2.88 | 1.87 | 0, 0 | match |
| lazosc_sqin | 25,109 um2 | duty_cycle (worst of three amplitudes), % | 49.63 | 49.36 | 50.88 | 0, 0 | match |
| lazosc_sqbuf | 86 um2 | duty_cycle (worst of three amplitudes), % | 49.62 | 49.32 | 51.40 | 0, 0 | match |
| lazosc_pair | 235,095 um2 | lock_range, ppm (and the pair rows above) | 0.010 | 0.007 | 0.022 | 0, 0 | match |

In the analog configurations the other cells are their schematics. Every drawn cell also passes the
lef check on the abstract view that Magic writes from its GDS (`make lef`). The pictures of the drawn
cells are in `doc/layout/`, made by `make plots` from the built GDS. The crossings of the corners outside CI
are in Crossings (`doc/crossings.rst`).

CI runs six planted faults, and catches each: fault_reference_startup (start-up kick on vbn, caught
by ref_enable_end with a ratio near 2e-6), fault_feedback_via (feedback resistor open at xin, caught
by LVS), fault_limiter_ratio (bottom limiter mirrored 1:1, caught by model_neg_resistance at 66.8 ohm
to 169.1 ohm over the corners), fault_counter_edge and fault_pair_counter_edge (the falling-edge
counter of the shared edge-counter module fed by the rising-edge synchroniser, caught by
counter_checks with 36 failed checks and by pair_counter_checks with 52, through the gates whose f T
has a fraction), and fault_pair_pins (channel B's xin_b and xout_b labels swapped in the pair's
layout script, caught by LVS).

The pulling bench now reads two runs, started near their final amplitude at 1.7 V and at 1.9 V, from
the mean of the rising and falling crossing frequencies. The old 96.8 ppm at tt was mostly the bias
of xin still rising through Rf, which moves the rising crossings alone (Attempts, Common supply
pull). The pair drift against temperature, outside CI, is in Model records: each channel moves
between -14 ppm and -27 ppm at both -20 C and 70 C against 27 C, and the difference of the two moves by 0.02 ppm to
2.8 ppm over five mismatch samples.

Only SIGNOFF PASS is signed off. Every row of the specification is built and met. The project's own
swing_margin row is missed at ff_hot and stays open in `signoff/pending` as out of reach, with its
analysis and recorded attempts (Attempts, in `doc/attempts/`), so the verdict of lazosc is SIGNOFF
OPEN. Duty-cycled operation of the pair is not built yet and is listed there too.

## Use

The checks need `signoff`, the project's sign-off command, installed on the machine with ngspice 45,
Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen,
KLayout with its Python module in `$PYTHON_EXE`, and the sky130A PDK in `$PDK_ROOT`. The curves need
matplotlib. Draw and extract the cells, and run the channel at the typical corner,
which prints the count, its error and the oscillation frequency:

    make rtl extracted
    make channel

Run every check, as CI does (sign-off of each configuration in `signoff/` side by side, the open
items, then the measurement tests):

    make check

`make lef` writes Magic's abstract view of each drawn cell into `build/lef`, which the configurations'
lef check reads. `make check` builds the layouts, extractions and abstract views first.

While designing, one bench runs at one corner with `make sim BENCH=negres CORNER=ss_cold`. Outside
CI, `make flow` runs the counter through the kit's stock OpenROAD flow into `build/flow`,
`make records` runs the real-number model through an Lm sweep and a supply step (Model records,
`doc/records.rst`), and `make curves` makes the datasheet's curves (Datasheet, `doc/datasheet.rst`). Outside
CI, `make crossings` runs the block benches at the crossings of the corners, on the schematic and on
the extracted netlists, and `python3 crossings/report.py` writes their tables into
`doc/crossings.rst`. `make device-cells` checks each device of the drawing functions alone in DRC and
LVS. `make pair-drift` runs the pair's pulling bench with the supply held at 1.8 V at -20 C, 27 C and
70 C over fixed-seed mismatch samples, and writes its table into Model records.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block: `lazosc_ref`, `lazosc_amp`, `lazosc_sqin`, `lazosc_sqbuf`, and the parents `lazosc_squarer`, `lazosc_channel` and `lazosc_pair` |
| `layout/` | klayout.db drawing of the four drawn cells and of the pair, the device-drawing functions that they share, the device test cells, the picture script and Magic's abstract-view script |
| `rtl/` | `lazosc_counter` and `lazosc_pair_counter` with their cosimulation wrappers for ngspice's d_cosim, and `lazosc_model`, the real-number model of sensor, oscillator and squarer |
| `benches/` | ngspice decks, one a bench, the sensor model, the counter input buffer and the limiter load of the reference; Icarus testbenches of the counter, the reset test and the model, with their scripts |
| `tools/` | Measurements of the transient benches (channel, pulling, pair, crosstalk, pair pulling), the model bench, the model records, the pair drift record and the sidewall addition to the extraction, with their tests in `tests/` |
| `flow/` | OpenROAD flow settings, constraints and hooks of both counters, the script and bench, and the report parser |
| `datasheet/` | Benches and plot script of the datasheet's curves |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `signoff/` | Sign-off configurations, the locked limits and the open items |
| `crossings/` | Configuration of the crossings run outside CI, and the script that writes its tables |
| `drift/` | Configuration of the pair drift record run outside CI (`make pair-drift`) |
| `doc/` | Datasheet, design review, design notes, crossings, model records, recorded attempts, layout pictures and curves |

## Counter port

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 1 MHz reference clock |
| rst_n | in | 1 | Asynchronous reset, active low, released on clk_ref |
| osc_clk | in | 1 | Squarer output, through the input buffer, between 3 MHz and 7 MHz |
| start | in | 1 | A rising edge starts one gate. It must stay high for at least 2 clk_ref cycles, and it is ignored while busy is high or while gate_cycles is 0 |
| gate_cycles | in | 16 | Gate length in clk_ref cycles (10 gives 10 us) |
| busy | out | 1 | High from an accepted start until the result is latched |
| ready | out | 1 | A new result is latched. Cleared when the next start is accepted or when a read begins, so after a start the host waits for busy before it watches ready. A start with gate_cycles of 0 never raises busy |
| overflow | out | 1 | An edge counter carried out, and the result saturated at 2^19 - 1 |
| no_clock | out | 1 | osc_clk was not running within 8 clk_ref cycles of the start, stopped for 4 clk_ref cycles inside the gate, or did not acknowledge the end of the gate within 8 clk_ref cycles |
| cs_n | in | 1 | Read select, active low. sclk must wait 4 clk_ref cycles after it falls, and it must stay high for at least 4 clk_ref cycles between reads |
| sclk | in | 1 | Read clock, up to 10 MHz |
| sdo | out | 1 | no_clock, overflow, then the count MSB first, changing on the falling edge of sclk. Low while cs_n is high |

The gate opens only once both edge counters have left their cleared state, so the gate starts a few
clk_ref cycles after the start is accepted and never before osc_clk runs. A result is latched as soon as
both edge counters have acknowledged the end of the gate, or after the timeout, whatever the state of
cs_n. A read takes a copy of the latch when cs_n falls, so a gate that ends
during a read never mixes two results.

## Pair counter port

lazosc_pair_counter keeps the ports and the protocol of lazosc_counter for both channels at once,
with osc_clk_a and osc_clk_b in place of osc_clk, a 20-bit gate_cycles (1,000,000 gives 1 s), and
overflow_a, no_clock_a, overflow_b and no_clock_b in place of overflow and no_clock. Each channel has
23-bit edge counters and a 24-bit saturating sum, both results are latched together, and a channel
whose oscillator is stopped or absent sets its own no_clock and reads 0 while the other's count stays
good. A read takes 52 bits: no_clock_a, overflow_a, count_a MSB first, then the same for channel B.

Both counts N_a and N_b come from one gate of T seconds, so the host forms the difference of the two
frequencies as f_a - f_b = (N_a - N_b) / (2 T), with one count of each channel as its resolution
(1 Hz at a 1 s gate). The gas reading is the change of that difference from its value in clean air,
and the sensors' own difference drops out of it. The three supply pairs of lazosc_pair must be joined
at the package with less than 0.5 mV between them at the channels' currents, because vbn and vbp are
referred to the reference's own pins.
