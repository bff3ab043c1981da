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

The amplitude regulator lazosc_alc senses xin and, once the amplitude reaches its set point, pulls the
bottom limiter's gate (vbc) down from vbn. It is drawn and judged on its own and with the oscillator,
but lazosc_channel does not wire it in yet, so in the channel the bottom limiter still takes vbn.

## Results

The amplifier, the reference, both squarer stages and the amplitude regulator (lazosc_alc) are drawn,
and every bench simulates their extracted netlists: Magic's capacitance extraction with the sidewall
capacitance of the poly resistor bars added (`make extracted`). signoff marks a row "on the schematic"
wherever its bench holds the counter input buffer, a kit cell given as a schematic.

The regulator is built, drawn and judged on its own and in the regulated oscillator bench
(amp_envelope), but lazosc_channel does not wire it in yet, because its loop still rings at ss_cold and
overshoots by about 20% (Attempts, Amplitude regulation loop). The channel benches below therefore run
the amplifier unregulated, as before.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Met |
|---|---|---|---|---|---|---|
| function_typical (10 us gate, count error) | -1 to 1 counts | 0.62 | | | extracted | yes |
| count_error | -1 to 1 counts | 0.62 | -0.24 | -0.52 | extracted | yes |
| startup_time | 150 us or less | 68.2 | 82.0 | 64.0 | extracted | yes |
| supply_current | 50 uA or less | 13.8 | | | extracted | yes |
| neg_resistance | 1500 ohm or more | 2249 | 1690 | 2909 | extracted | yes |
| neg_resistance_mismatch (worst of 30) | 1500 ohm or more | 2157 | 1602 | 2814 | extracted | yes |
| amp_noise | 15 nV/rtHz or less | 7.80 | 7.46 | 7.99 | extracted | yes |
| amp_bias_loop (phase margin) | 45 deg or more | 105.5 | 132.8 | 104.3 | extracted | yes |
| duty_cycle (worst of 50 mV, 0.2 V, 0.8 V) | 45% to 55% | 49.60 | 49.31 | 50.83 | extracted | yes |
| duty_cycle_mismatch (worst of 30, 50 mV and 0.8 V) | 45% to 55% | 50.94 | 48.57 | 51.68 | extracted | yes |
| squarer_bias_loop (phase margin) | 45 deg or more | 65.6 | 64.3 | 69.1 | extracted | yes |
| ref_enable | 20 us or less | 2.28 | 2.88 | 1.87 | extracted | yes |
| ref_enable_mismatch (worst of 30) | 20 us or less | 2.29 | | | extracted | yes |
| ref_supply_ramp | 20 us or less | 9.79 | 10.73 | 9.05 | extracted | yes |
| ref_loop_gain | 0.7 V/V or less | 0.333 | 0.340 | 0.331 | extracted | yes |
| supply_pulling (stretch) | 200 ppm or less | 96.6 | 45.4 | 37.4 | extracted | yes |
| swing_margin (a row of the project, from the architecture budget) | 0.1 V or more | 0.160 | 0.409 | 0.022 | extracted | no, open |
| regulated_amplitude (amp_envelope, settled at xin) | 0.23 V to 0.32 V | 0.261 | 0.222 | 0.305 | extracted | no, open |
| regulated_xin_margin (peaks of xin inside the supply rails) | 0.1 V or more | 0.184 | 0.411 | -0.010 | extracted | no, open |
| regulated_swing_margin (xout inside the virtual rails) | 0.1 V or more | 0.317 | 0.451 | 0.127 | extracted | yes |
| envelope_overshoot | 10% or less | 21.6 | 10.7 | 21.7 | extracted | no, open |
| envelope_ripple (last 20 us) | 1% or less | 2.13 | 7.81 | 0.46 | extracted | no, open |
| regulator_ok (ok high once settled) | 1 | 1 | 1 | 1 | extracted | yes |
| ref_enable_end (a row of the project) | 0.95 or more | 1.000 | 1.000 | 1.000 | extracted | yes |
| ref_ramp_end (a row of the project) | 0.95 or more | 1.000 | 1.000 | 1.000 | extracted | yes |
| top_limiter_ratio (a row of the project, worst of 30) | 1.1 or more | 1.45 | 1.33 | 1.52 | extracted | yes |
| model_lm_step (shift of the 10 ms count for 1% of Lm) | -0.51% to -0.49% | -0.4947 | -0.4957 | -0.4966 | model, from extracted block runs | yes |
| model_agreement (model against transistors) | 300 ppm or less | 19.3 | 31.8 | 94.7 | model and extracted | yes |
| model_neg_resistance (a row of the project, the model's own at 3.6 MHz) | 1500 ohm or more | 2251 | 1691 | 2913 | model, from extracted block runs | yes |
| counter_1ms, counter_10ms, counter_50ms (exact 3.6 MHz) | 7,200, 72,000, 360,000, each within 1 | 7200, 72000, 360000 | | | Icarus | yes |
| counter_checks (self-checks that failed) | 0 | 0 of 1329 | | | Icarus | yes |
| counter_reset (outputs unknown after reset) | 0 | 0 | | | Icarus | yes |
| flow_setup, flow_hold (worst of slow and fast, 5% derate) | 0 ns or more | 25.03, 0.114 | | | routed counter | yes |
| flow_routing, flow_derate | 0 markers, 5% or more | 0, 5 | | | routed counter | yes |

The channel oscillates at 3.7192 MHz at tt with 0.44 V peak at xin. The real-number model gives
3,719,098 Hz at tt against 3,719,170 Hz for the transistor oscillation of the same network. The logic
rows are judged at one corner, because no process corner bears on a logic simulation, and the flow
times the routed counter at its own slow and fast Liberty corners (ss, 1.60 V, -40 C and ff, 1.95 V,
-40 C, the kit's files nearest the IP's range).

Every figure above comes from one run of `signoff run signoff/lazosc.toml` (the CI run of this
revision, `.ci/run` on a fresh clone with an empty HOME, on 8 cores; it had not finished its planted
faults and measurement tests when these figures were copied, after more than 35 minutes) at the three
corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.7 V and -20 C with high resistors
and capacitors, ff_hot at 1.9 V and 70 C with low resistors and capacitors), with mismatch samples at
the corners that each row names. The drawn cells are judged on their own by their configurations of
kind analog, in the same CI run:

| Cell | Area | Row on the cell alone (extracted) | tt | ss_cold | ff_hot | DRC (KLayout, Magic) | LVS |
|---|---|---|---|---|---|---|---|
| lazosc_amp | 62,221 um2 | neg_resistance, ohm | 2360 | 1751 | 3069 | 0, 0 | match |
| lazosc_ref | 6,381 um2 | ref_enable, us | 2.28 | 2.88 | 1.87 | 0, 0 | match |
| lazosc_sqin | 25,109 um2 | duty_cycle (worst of three amplitudes), % | 49.63 | 49.36 | 50.88 | 0, 0 | match |
| lazosc_sqbuf | 86 um2 | duty_cycle (worst of three amplitudes), % | 49.62 | 49.32 | 51.40 | 0, 0 | match |
| lazosc_alc | 12,629 um2 | set_amplitude (5 mV of cut), V | 0.235 | 0.217 (open) | 0.257 | 0, 0 | match |

In the analog configurations the other cells are their schematics. Every drawn cell also passes the
lef check on the abstract view that Magic writes from its GDS (`make lef`). The pictures of the drawn
cells are in `doc/layout/`, made by `make plots` from the built GDS. The crossings of the corners outside CI
are in Crossings (`doc/crossings.rst`).

CI runs the four planted faults: fault_reference_startup (start-up kick on vbn, caught by
ref_enable_end with a ratio near 2e-6), fault_feedback_via (feedback resistor open at xin, caught by
LVS), fault_limiter_ratio (bottom limiter mirrored 1:1, caught by model_neg_resistance at 66.6 ohm to
169.1 ohm over the corners) and fault_counter_edge (falling-edge counter fed by the rising-edge
synchroniser, caught by counter_checks with 36 failed checks, through the gates whose f T has a
fraction).

The fault planned for the regulator (its filter capacitor ten times its value, aimed at the overshoot
row) is not planted, because that row is missed on the clean design.

Only SIGNOFF PASS is signed off. Every row of the specification is built and met. The project's own
swing_margin row is missed at ff_hot while the channel runs unregulated, and the regulator's rows
(regulated amplitude at ss_cold, peaks of xin at ff_hot, overshoot, ripple, and the regulator's set
amplitude at ss_cold) are missed. They stay open in `signoff/pending` with their recorded attempts
(Attempts, in `doc/attempts/`), so the verdicts of lazosc and lazosc_alc are SIGNOFF OPEN.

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
LVS.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block: `lazosc_ref`, `lazosc_amp`, `lazosc_alc`, `lazosc_sqin`, `lazosc_sqbuf`, and the parents `lazosc_squarer` and `lazosc_channel` |
| `layout/` | klayout.db drawing of the five drawn cells, the device-drawing functions that they share, the device test cells, the picture script and Magic's abstract-view script |
| `rtl/` | `lazosc_counter`, its cosimulation wrapper for ngspice's d_cosim, and `lazosc_model`, the real-number model of sensor, oscillator and squarer |
| `benches/` | ngspice decks, one a bench, the sensor model, the counter input buffer and the limiter load of the reference; Icarus testbenches of the counter, the reset test and the model, with their scripts |
| `tools/` | Measurements of the transient benches (channel, pulling, regulated envelope), the model bench, the model records and the sidewall addition to the extraction, with their tests in `tests/` |
| `flow/` | OpenROAD flow settings, constraints and hooks of the counter, its script and bench, and the report parser |
| `datasheet/` | Benches and plot script of the datasheet's curves |
| `tests/faults/` | Planted faults, each a patch that signoff applies to a copy |
| `signoff/` | Sign-off configurations, the locked limits and the open items |
| `crossings/` | Configuration of the crossings run outside CI, and the script that writes its tables |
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
