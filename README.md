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

## Results

Figures of the schematic (hand-written SPICE with junction areas and estimated wire loads), from the run
named under the table. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| function_typical (10 us gate, count error) | -1 to 1 counts | -0.41 | | | yes |
| count_error | -1 to 1 counts | -0.41 | 0.74 | -0.56 | yes |
| startup_time | 150 us or less | 77.0 | 98.7 | 59.4 | yes |
| supply_current | 50 uA or less | 12.1 | | | yes |
| neg_resistance | 1500 ohm or more | 2132 | 1614 | 2764 | yes |
| neg_resistance_mismatch (worst of 30) | 1500 ohm or more | 1983 | | | yes |
| amp_noise | 15 nV/rtHz or less | 8.28 | 7.83 | 8.58 | yes |
| amp_bias_loop (phase margin) | 45 deg or more | 130.9 | 135.8 | 121.2 | yes |
| duty_cycle (worst of 50 mV, 0.2 V, 0.8 V) | 45% to 55% | 50.69 | 49.28 | 52.07 | yes |
| duty_cycle_mismatch (worst of 30, 50 mV and 0.8 V) | 45% to 55% | 51.66 | 48.53 | 53.03 | yes |
| squarer_bias_loop (phase margin) | 45 deg or more | 71.0 | 66.6 | 77.0 | yes |
| ref_enable | 20 us or less | 1.10 | 1.37 | 0.92 | yes |
| ref_enable_mismatch (worst of 30) | 20 us or less | 1.11 | | | yes |
| ref_supply_ramp | 20 us or less | 8.31 | 9.12 | 7.63 | yes |
| ref_loop_gain | 0.7 V/V or less | 0.332 | 0.340 | 0.329 | yes |
| supply_pulling (stretch) | 200 ppm or less | 137.7 | 187.6 | 59.3 | yes |
| swing_margin (a row of the project, from the architecture budget) | 0.1 V or more | 0.197 | 0.412 | 0.027 | no, open |

The channel oscillates at 3.7206 MHz at tt with 0.41 V peak at xin. The model, the counter bench, the
reset test and the flow rows are not built yet and are open, as are the faults, the layouts and the
datasheet.

Every figure comes from one run of `signoff run signoff/lazosc.toml` (the CI run) at the three corners
of the specification (tt at 1.8 V and 27 C, ss_cold at 1.7 V and -20 C with high resistors and
capacitors, ff_hot at 1.9 V and 70 C with low resistors and capacitors), with mismatch samples at the
corners that each row names.

Only SIGNOFF PASS is signed off. Until every row of the specification is built and met, the verdict is
SIGNOFF OPEN, with every open item listed in `signoff/pending`.

## Use

The checks need `signoff`, the project's sign-off command, installed on the machine with ngspice 45,
Icarus Verilog 13, Yosys and the sky130A PDK in `$PDK_ROOT`. Set up once and run the channel at the typical
corner, which prints the count, its error and the oscillation frequency:

    make rtl
    make channel

Run every check, as CI does (sign-off of each configuration in `signoff/`, the open items, then the
measurement tests):

    make check

While designing, one bench runs at one corner with `make sim BENCH=negres CORNER=ss_cold`.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a block: `lazosc_ref`, `lazosc_amp`, `lazosc_sqin`, `lazosc_sqbuf`, and the parents `lazosc_squarer` and `lazosc_channel` |
| `rtl/` | `lazosc_counter` and its cosimulation wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, one a bench, the sensor model and the counter input buffer |
| `tools/` | Measurements of the transient benches, with their tests in `tests/` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, design notes and recorded attempts |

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
