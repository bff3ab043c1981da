lazosc datasheet
================

lazosc is a SKY130 interface IP that sustains the oscillation of a 3.6 MHz CMUT resonant gas sensor
and turns it into a digital frequency count. Molecules of a volatile organic compound that adsorb on
the sensor's membrane add mass, lower its resonance, and so lower the count. The IP holds a
self-biased Pierce amplifier, current-limited at both ends from a beta-multiplier reference with its
own start-up, a squarer that makes the sine rail to rail, and a dual-edge frequency counter with a
19-bit result latch and a serial port. It runs from one supply of 1.7 V to 1.9 V over -20 C to 70 C
and draws 13.8 uA while oscillating at typical. Its main figure is the amplifier's input noise at
resonance, 7.8 nV/rtHz at typical, because it sets the smallest frequency shift, and so the smallest
adsorbed mass, that can be resolved. lazosc_pair holds two such channels on one reference, for a coated and an uncoated
sensor read over one gate, and draws 26.4 uA at typical with both oscillating.

Block diagram
-------------

::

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

The analog channel, lazosc_channel, joins the reference, the amplifier and the squarer. The counter
is synthesisable SystemVerilog and is placed with the host's logic, fed from clk through one
sky130_fd_sc_hd__clkbuf_1.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - lazosc_ref
     - Beta-multiplier reference. A unit NMOS finger (w = 20 um, l = 2 um) against eight such fingers
       in a common centroid, with 70 mV across two res_high_po bars, sets about 0.6 uA. A start-up
       kick on vbp runs after each rising edge of en and is released once the loop carries current.
       The settle flag stays high until the reference has settled.
   * - lazosc_amp
     - Pierce inverter (NMOS 150 um / 1 um, low-threshold PMOS 50 um / 2 um) between a top limiter of
       twelve PMOS fingers and a bottom limiter of eighteen reference unit fingers, 10.5 uA at typical.
       Rf is 2.4 Mohm of res_high_po. C1t is 6 pF at xin and C2t is 24 pF at xout, MIM arrays trimmed
       by the extracted wiring, so that the series load is 4.8 pF. Each rail has a MOS bypass capacitor
       of 130 pF or more. A PMOS switch shorts xin to xout while settle is high.
   * - lazosc_sqin
     - Squarer first stage: an inverter self-biased at its trip point through 4.6 Mohm of
       res_high_po, coupled to xin through 11.6 pF.
   * - lazosc_sqbuf
     - Squarer buffer: a second matched inverter, a sharpening inverter and a NAND with en, so that clk
       is low while the channel is disabled.
   * - lazosc_pair
     - Two channels (an amplifier and a squarer each) on one reference, with a supply pair for each
       channel and a 250 kohm res_high_po bar in series with each channel's vbn and vbp. See Matched
       pair
   * - lazosc_pair_counter
     - Two dual-edge counters on one gate with 23-bit edge counters and 24-bit sums, both results
       latched together and read as one 52-bit frame. The edge counters of both counters are one
       module, lazosc_edge_counter
   * - lazosc_counter
     - Gate timer on clk_ref, rising- and falling-edge counters of 18 bits with their own gate
       synchronisers, 19-bit saturating sum, result latch, shadow register and serial port.

Pins
----

lazosc_channel
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.7 V to 1.9 V
   * - vss
     - supply
     - Ground, also the substrate guard ring of the amplifier
   * - en
     - in
     - Channel enable, active high. Low turns off the reference, the amplifier and the squarer
   * - xin
     - analog
     - Sensor terminal at the inverter's gate, loaded by C1t
   * - xout
     - analog
     - Sensor terminal at the inverter's drain, loaded by C2t
   * - clk
     - out
     - Squarer output, rail to rail, low while en is low. To the counter's osc_clk

The sensor connects between xin and xout. Each of xin and xout may carry up to 1 pF of pad and wiring
to ground, which the figures below include.

lazosc_counter
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - 1 MHz reference clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low, released on clk_ref
   * - osc_clk
     - in
     - 1
     - Squarer output, through the input buffer, between 3 MHz and 7 MHz
   * - start
     - in
     - 1
     - A rising edge starts one gate. It must stay high for at least 2 clk_ref cycles, and it is
       ignored while busy is high or while gate_cycles is 0
   * - gate_cycles
     - in
     - 16
     - Gate length in clk_ref cycles, 1 to 65,535 (10,000 gives 10 ms)
   * - busy
     - out
     - 1
     - High from an accepted start until the result is latched
   * - ready
     - out
     - 1
     - A new result is latched. Cleared when the next start is accepted or when a read begins
   * - overflow
     - out
     - 1
     - An edge counter carried out, and the result saturated at 2^19 - 1
   * - no_clock
     - out
     - 1
     - osc_clk was not running within 8 clk_ref cycles of the start, stopped for 4 clk_ref cycles
       inside the gate, or did not acknowledge the end of the gate within 8 clk_ref cycles
   * - cs_n
     - in
     - 1
     - Read select, active low
   * - sclk
     - in
     - 1
     - Read clock, up to 10 MHz
   * - sdo
     - out
     - 1
     - Serial data, low while cs_n is high

Counter operation
-----------------

A gate starts on a rising edge of start. The counter clears both edge counters, waits until both
have left their cleared state, then holds the gate open for gate_cycles periods of clk_ref. Each edge
counter counts its edges of osc_clk while its own synchronised copy of the gate is high, so the sum is
the number of edges of both polarities inside the gate, and a gate of T seconds gives 2 f T counts
within one count. The result is latched as soon as both edge domains have acknowledged the end of the
gate, or after 8 clk_ref cycles with no_clock set, whatever the state of cs_n. busy falls and ready
rises together.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Register
     - Width
     - Contents
   * - result
     - 19
     - Rising-edge count plus falling-edge count of the last gate, 2^19 - 1 on overflow
   * - overflow
     - 1
     - Either edge counter carried out during the last gate
   * - no_clock
     - 1
     - The last gate saw no clock, a pause of 4 clk_ref cycles, or no acknowledgement
   * - shadow
     - 21
     - Copy of {no_clock, overflow, result}, taken when cs_n falls, which the serial port shifts out

The 18-bit edge counters cover the longest gate (65,535 cycles) up to 4 MHz. At 5 MHz on that gate
the counters carry, overflow is set and the result reads 524,287.

Serial frame
~~~~~~~~~~~~

A read takes 21 bits, most significant first:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bits
     - Contents
   * - 20
     - no_clock
   * - 19
     - overflow
   * - 18 to 0
     - result, MSB first

.. list-table:: Read timing
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Min
     - Max
   * - cs_n low to the first rising edge of sclk
     - 4 clk_ref cycles
     -
   * - sclk frequency
     -
     - 10 MHz
   * - cs_n high between reads
     - 4 clk_ref cycles
     -
   * - start high
     - 2 clk_ref cycles
     -

sdo changes on the falling edge of sclk and is read on the rising edge. The first bit is on sdo once
the shadow copy is taken, before the first rising edge of sclk. Since the read works on the shadow
copy, a gate that ends during a read never mixes two results; its result is read at the next read.

Matched pair
------------

lazosc_pair holds two channels and one reference. Channel A reads the coated sensor and channel B the
uncoated reference sensor of the same design. Both are counted over one gate from one clk_ref, so the
difference of the two counts cancels what the interface and the gate add in common, and what is left
is the mismatch of the two channels and their coupling. Each channel has its own supply pair, so that
neither channel's supply current flows in the other's bond wires, and takes vbn and vbp through its
own 250 kohm res_high_po bar, which with the channel's limiter gates forms a low-pass filter between
150 kHz and 300 kHz at each end of the shared bias lines. The settle line is shared.

::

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

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Supply of the shared reference, 1.7 V to 1.9 V. vss is also the substrate outside the channels
   * - vdd_a, vss_a
     - supply
     - Supply of channel A (amplifier and squarer). vss_a is its guard ring and isolated substrate
   * - vdd_b, vss_b
     - supply
     - Supply of channel B
   * - en
     - in
     - Enable of both channels and the reference, active high
   * - xin_a, xout_a
     - analog
     - Sensor A terminals, as xin and xout of the single channel
   * - xin_b, xout_b
     - analog
     - Sensor B terminals, on channel B's side of the cell
   * - clk_a, clk_b
     - out
     - Squarer outputs, rail to rail, low while en is low. To osc_clk_a and osc_clk_b

vbn and vbp are referred to the reference's vss and vdd and act against each channel's own pins, so
the three supply pairs must be joined at the package with less than 0.5 mV between them at the
channels' currents: 1 mV between vss and vss_a moves channel A's limiter current by about 2.7%.

lazosc_pair_counter
~~~~~~~~~~~~~~~~~~~

The pair counter counts both edges of clk_a and clk_b over one gate timed by clk_ref and latches both
results together. It keeps the single-channel counter's start, busy, ready, cs_n, sclk and sdo
protocol, with a 20-bit gate length (up to 1,048,575 cycles, so 1,000,000 gives 1 s), 23-bit edge
counters and a 24-bit saturating sum for each channel. The gate opens for both channels once both
edge counters have left their cleared state, or for the running one alone 8 clk_ref cycles after the
start. A channel whose oscillator is stopped or absent sets its own no_clock and reads 0, and the
other channel's count is still good.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref, rst_n, start, cs_n, sclk
     - in
     - 1 each
     - As for lazosc_counter
   * - osc_clk_a, osc_clk_b
     - in
     - 1 each
     - Squarer outputs of channels A and B through the input buffers, between 3 MHz and 7 MHz
   * - gate_cycles
     - in
     - 20
     - Gate length in clk_ref cycles
   * - busy, ready
     - out
     - 1 each
     - As for lazosc_counter, for both results together
   * - overflow_a, overflow_b
     - out
     - 1 each
     - An edge counter of that channel carried out, and its count saturated at 2^24 - 1
   * - no_clock_a, no_clock_b
     - out
     - 1 each
     - That channel's osc_clk was not running when the gate opened, stopped for 4 clk_ref cycles
       inside the gate, or did not acknowledge the end of the gate within 8 clk_ref cycles
   * - sdo
     - out
     - 1
     - The 52-bit frame below, first bit first, changing on the falling edge of sclk

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Frame bits, first sent at the top
     - Field
   * - 51
     - no_clock_a
   * - 50
     - overflow_a
   * - 49 to 26
     - count_a, most significant first
   * - 25
     - no_clock_b
   * - 24
     - overflow_b
   * - 23 to 0
     - count_b, most significant first

To measure, the host sets gate_cycles and holds start high for at least 2 clk_ref cycles, waits for
busy to rise and then for ready, pulls cs_n low, waits 4 clk_ref cycles, gives 52 sclk pulses and
samples sdo on each rising edge, then holds cs_n high for at least 4 clk_ref cycles. Each count N is
the number of edges of both polarities in the gate, 2 f T within one count, so the host forms the
difference of the two frequencies as f_a - f_b = (N_a - N_b) / (2 T). Its resolution is one count of
each channel, 1 Hz at a 1 s gate (0.27 ppm of the carrier). The gas reading is the change of
f_a - f_b from its value in clean air, and the sensors' own difference, 2,000 ppm in the benches,
drops out of that change.

Electrical characteristics
--------------------------

Every figure comes from the CI run of this revision, ``signoff run signoff/lazosc.toml`` called by
``.ci/run`` on a fresh clone, at the three corners of the specification: tt (1.8 V, 27 C), ss_cold
(1.7 V, -20 C, resistors and capacitors high) and ff_hot (1.9 V, 70 C, resistors and capacitors
low). The netlist column says what was simulated. "Extracted" means the extracted netlists of the
drawn cells (Magic's capacitance extraction with the poly sidewall capacitance added, ``make
extracted``), with the counter input buffer as a schematic where a bench holds it. "Model" means the real-number model with parameters from the same corner's
block runs on those netlists. Three lines are not rows of the specification and are not in the CI
run's table: the oscillation frequency, the amplitude and the supply current at ss_cold and ff_hot
come from the channel bench run by ``make curves`` (the same deck, ``signoff sim
datasheet/lazosc.toml channel``, made before the squarer's buffer stage was drawn, with that stage as
a schematic), and the current with en low from that target's disabled bench.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist, bench
   * - Count error, 10 us gate (counts)
     - -1 to 1
     - 0.62
     - -0.24
     - -0.52
     - extracted, channel
   * - Oscillation frequency (MHz)
     -
     - 3.7192
     - 3.7119
     - 3.7260
     - extracted, channel (make curves)
   * - Amplitude at xin (V peak)
     -
     - 0.44
     - 0.27
     - 0.55
     - extracted, channel (make curves)
   * - Start-up, en to 90% of the final amplitude (us)
     - 150 or less
     - 67.9
     - 82.0
     - 64.0
     - extracted, channel
   * - Supply current while oscillating (uA)
     - 50 or less (tt)
     - 13.8
     - 9.6
     - 18.6
     - extracted, channel (ss_cold and ff_hot: make curves)
   * - Supply current with en low (nA)
     -
     - 0.64
     - 0.07
     - 57
     - extracted, disabled (make curves)
   * - Negative resistance at 3.6 MHz (ohm)
     - 1500 or more
     - 2249
     - 1690
     - 2909
     - extracted, negres
   * - Negative resistance, worst of 30 mismatch samples (ohm)
     - 1500 or more
     - 2157
     - 1602
     - 2814
     - extracted, negres
   * - Amplifier input noise at 3.6 MHz (nV/rtHz)
     - 15 or less
     - 7.80
     - 7.46
     - 7.99
     - extracted, noise (.noise estimate)
   * - Amplifier self-bias loop phase margin (deg)
     - 45 or more
     - 105.5
     - 132.7
     - 104.3
     - extracted, amp_loop
   * - Squarer duty cycle, worst of 50 mV, 0.2 V and 0.8 V peak (%)
     - 45 to 55
     - 49.56
     - 49.28
     - 50.80
     - extracted, duty
   * - Squarer duty cycle, worst of 30 mismatch samples (%)
     - 45 to 55
     - 51.18
     - 48.08
     - 51.96
     - extracted, duty
   * - Squarer self-bias loop phase margin (deg)
     - 45 or more
     - 65.2
     - 63.8
     - 68.7
     - extracted, squarer_loop
   * - Reference settling after en (us)
     - 20 or less
     - 2.28
     - 2.88
     - 1.87
     - extracted, ref_enable
   * - Reference settling after en, worst of 30 samples (us)
     - 20 or less
     - 2.29
     -
     -
     - extracted, ref_enable
   * - Reference settling after a 10 us supply ramp (us)
     - 20 or less
     - 9.79
     - 10.73
     - 9.05
     - extracted, ref_ramp
   * - Beta-multiplier loop gain (V/V)
     - 0.7 or less
     - 0.333
     - 0.340
     - 0.331
     - extracted, ref_loop
   * - Frequency pulled by a 1.7 V to 1.9 V supply change (ppm), two settled runs
     - 200 or less (stretch)
     - 48.1
     - 55.0
     - 41.4
     - extracted, pulling
   * - Swing margin at xout to each rail of the amplifier (V)
     - 0.1 or more (own row)
     - 0.160
     - 0.409
     - 0.022
     - extracted, channel; out of reach
   * - Top-limiter current over bottom-limiter current, worst of 30 samples
     - 1.1 or more (own row)
     - 1.45
     - 1.33
     - 1.52
     - extracted, ref_loop
   * - Model: count shift for a 1% step in Lm, 10 ms gate (%)
     - -0.51 to -0.49
     - -0.4947
     - -0.4957
     - -0.4966
     - model, model
   * - Model against transistors, oscillation frequency (ppm)
     - 300 or less
     - 19.3
     - 31.8
     - 94.7
     - model and extracted, model
   * - Model: negative resistance at 3.6 MHz (ohm)
     - 1500 or more (own row)
     - 2251
     - 1691
     - 2913
     - model, model

The swing margin at ff_hot is the only figure under its limit. It is a row of the project's own,
from the architecture's budget, and it stays open with three recorded attempts in
``doc/attempts/swing_margin.rst``.

The counter is judged at one corner, because no process corner bears on a logic simulation, and its
routed layout is timed by the flow at its own slow and fast corners:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Limit
     - Value
   * - Counter bench, exact 3.6 MHz, 1 ms, 10 ms and 50 ms gates (counts)
     - 7,200, 72,000 and 360,000, each within 1
     - 7,200, 72,000 and 360,000
   * - Counter bench self-checks that failed
     - 0
     - 0 of 1,329
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate (ns)
     - 0 or more
     - 24.89
   * - Worst hold slack, slow and fast corners, 5% derate (ns)
     - 0 or more
     - 0.098
   * - Detailed-route violations
     - 0
     - 0
   * - Timing derate, early and late (%)
     - 5 or more
     - 5

Pair characteristics
~~~~~~~~~~~~~~~~~~~~

These are rows of the project's own, from the same CI run. "Cells" means the leaf cells' extracted
netlists joined by the pair's schematic (``signoff/lazosc.toml``, which also holds the mismatch
samples); "drawn pair" means the flat extraction of the whole drawn pair (``signoff/lazosc_pair.toml``).
Every pair bench starts near its final amplitude with sensor B resonating 2,000 ppm above sensor A,
except crosstalk, where the quiet channel keeps only C0 across its pins. In crosstalk each of the six
supply lines runs through 1 ohm and 1 nH, and the substrate is extracted as capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist, bench
   * - Count error of channels a and b, 10 us gate (counts)
     - -1 to 1
     - 0.61, -0.53
     - -0.25, 0.60
     - 0.49, -0.66
     - drawn pair, pair
   * - Supply current, both channels oscillating (uA)
     - 30 or less
     - 26.4
     -
     -
     - drawn pair, pair
   * - Lock range, both directions (ppm)
     - 1 or less
     - 0.010
     - 0.007
     - 0.022
     - drawn pair, crosstalk
   * - Voltage across the quiet pins from the other channel (uV)
     -
     - 0.14
     - 0.07
     - 0.30
     - cells, crosstalk
   * - Pull of the difference for a 1.7 V to 1.9 V step (ppm)
     - 5 or less
     - 0.59
     - 2.84
     - 0.09
     - drawn pair, pair_pulling
   * - The same, worst of 10 mismatch samples (ppm)
     - 5 or less
     - 0.85
     -
     -
     - cells, pair_pulling
   * - Supply current of each channel with en low (nA)
     - 100 or less
     - 0.58
     - 0.03
     - 56.9
     - drawn pair, pair_disabled
   * - Supply current of the reference with en low (nA)
     - 100 or less
     - 0.06
     - 0.04
     - 0.35
     - drawn pair, pair_disabled

The leaf cells with the pair's schematic give the same figures within 0.01 counts, 0.06 uA and
0.04 ppm, and a lock range of 0.015, 0.011 and 0.027 ppm. Each channel's own pull in the pair's step
bench is 42.6 ppm and 42.0 ppm at tt, read 20 us to 40 us after the step, and carries a few ppm of
the settling that the difference cancels (Design review, case 60).

Frequency and load capacitance
------------------------------

The sensor is a Butterworth-van Dyke network: Rm = 500 ohm, Lm = 4.42 mH and Cm = 0.442 pF in series,
3.6 MHz with a Q of 200, shunted by C0 = 2 pF. The circuit oscillates where the motional arm and the
impedance Zc that the amplifier network presents between xin and xout cancel:

.. math::

   R_m + \mathrm{Re}\,Z_c = 0, \qquad
   \omega L_m - \frac{1}{\omega C_m} + \mathrm{Im}\,Z_c = 0,

with

.. math::

   Z_c = \frac{y_a + y_b + g_m}{y_a y_b + y_f\,(y_a + y_b + g_m)},

where y_a and y_b are the admittances of xin and xout to ground (mostly C1t and C2t), y_f is the
branch between them (Rf and C0) and g_m is the inverter's transconductance at the oscillation
amplitude. With y_f and the losses small, the frequency follows the series load

.. math::

   f = \frac{1}{2\pi\sqrt{L_m C_m}}\sqrt{1 + \frac{C_m}{C_0 + C_L}}, \qquad
   C_L = \frac{C_{1t} C_{2t}}{C_{1t} + C_{2t}},

which gives about 3.72 MHz for C_L = 4.8 pF. A change of C_L by 100 fF moves the frequency by about
-480 ppm, and 1 fF more at xin by about -3 ppm, so pad and wiring capacitance at xin and xout must be
known and stable when the count is turned into a mass. The negative resistance is about
g_m / (omega^2 C1t C2t), so the amplitude grows until the large-signal g_m has fallen to where it
equals Rm. The growth constant of the envelope is 2 Lm / (Rneg - Rm).

Operating modes
---------------

Enable
   While en is low the reference is off, the limiters carry no current, the squarer's header is off
   and clk is held low. The channel then draws under 60 nA at every corner (disabled bench, outside
   CI).

Settle
   After en rises the reference settles within 3 us at every corner. While its settle flag is high,
   a switch shorts xin to xout, so that the inverter's bias reaches its operating point at once
   instead of charging C1t through Rf. When the flag falls the
   switch opens and the oscillation grows from the motional arm's thermal level, reaching 90% of its
   final amplitude within 64 us to 82 us. The bypass of each virtual rail charges through the
   limiters for about 80 us after en, and until then each channel draws about a quarter more than
   its settled current (15.6 uA against 12.4 uA for a channel of the pair at tt, from a pair run
   started at an en edge, ``signoff sim`` outside CI).

Oscillating
   The bottom limiter sets the core current, and the top limiter, at 1.3 times or more of it, stays
   in its linear region. The counter's gate may start once busy from the previous gate has fallen and
   the oscillation has settled. The host should allow 150 us after en before the first gate.

Amplitude
---------

The amplitude is not regulated. It follows the limiter current against gm_crit, from 0.27 V at xin
at ss_cold to 0.55 V at ff_hot, where xout comes within 22 mV of the top virtual rail and the peaks of
xin pass vdd by about 0.1 V. A continuous regulator, built and drawn, could be stable or settle in
time at every corner, not both, because the plant from the limiter's gate to the amplitude has two
slow poles, the envelope and the amplifier's own self-bias. Any levelling by the core current also
costs the main figure: at ff_hot the settled current would be a third of today's, and the input
noise would rise from 8.0 nV/rtHz to about 13.8 nV/rtHz, near the specification's 15 nV/rtHz, while
the ratio of amplitude to noise fell 3.5 to 4 times. The amplitude is therefore the largest that
the corner's current gives. Every row of the specification holds at ff_hot, and the project's swing
margin row stays printed as unmet and out of reach (Attempts, Swing margin at xout, Amplitude
regulation loop and Peaks of xin inside the supply rails, regulated).

Layout
------

The amplifier, the reference, both squarer stages and the pair are drawn by klayout.db scripts
in ``layout/`` (``make layout``) and are DRC clean in KLayout and Magic with an LVS match in the CI
run. Every port is labelled on metal in the top cell. Magic writes an abstract view of each cell from
its GDS (``make lef``, into build/lef), which signoff's lef check reads.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Cell
     - Area (um2)
     - Arrangement
   * - lazosc_amp
     - 62,221
     - Inverter and both limiters between C1 on the xin side and C2 on the xout side, the bottom
       limiter as eighteen reference unit fingers with dummies, Rf as six straight bars joined by
       metal, each bypass capacitor along its rail, and a substrate guard ring round the cell
   * - lazosc_ref
     - 6,381
     - Unit and K device as a 3 by 3 common centroid of equal fingers with dummies, the PMOS diode and
       mirror interdigitated, the two resistor bars side by side
   * - lazosc_sqin
     - 25,109
     - Coupling capacitor as four MIM units, the feedback resistor as twenty straight bars
   * - lazosc_sqbuf
     - 86
     - An NMOS and a PMOS column with the signal lane between them, the second stage drawn as the first
       stage's devices
   * - lazosc_pair
     - 235,095
     - The reference on the axis, channel A to its right and channel B as its mirror, each channel's
       amplifier, squarer stages and filter bars inside its own guard ring on its own isolated
       substrate (1028 um by 229 um). Each bias line is of equal length to both sides, and each
       channel's sensor pins are on its own side

.. figure:: layout/lazosc_amp.png
   :width: 80%

   lazosc_amp, drawn by layout/lazosc_amp.py (``make plots``).

.. figure:: layout/lazosc_ref.png
   :width: 50%

   lazosc_ref, drawn by layout/lazosc_ref.py.

.. figure:: layout/lazosc_sqin.png
   :width: 60%

   lazosc_sqin, drawn by layout/lazosc_sqin.py.

.. figure:: layout/lazosc_sqbuf.png
   :width: 20%

   lazosc_sqbuf, drawn by layout/lazosc_sqbuf.py.

.. figure:: layout/lazosc_pair.png
   :width: 100%

   lazosc_pair, placed and joined by layout/lazosc_pair.py.

The counter goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (``make flow``), timed at
ss, 1.60 V, -40 C and ff, 1.95 V, -40 C, the kit's Liberty corners nearest the IP's range, and the
pair counter through the same script (``sh flow/bench.sh lazosc_pair_counter``). In the CI run the
counter routes with 9,054 um2 of cells in a core of 18,893 um2 and the pair counter with 18,255 um2
in 38,917 um2 (47% to 48% utilisation). The pair counter's worst setup and hold slacks with a 5%
derate are 23.04 ns and 0.103 ns, with no route violation.

Main curves
-----------

The curves were made by the commands that ``make curves`` holds: ``signoff sim`` runs of the benches
negres_sweep, duty (eight amplitudes) and channel on the extracted netlists at the three corners, then
the plot script ``datasheet/plots.py``. The count against Lm comes from ``make records``. They were
made before the squarer's buffer stage was drawn, with that stage as a schematic, and have not been
made again since.

.. figure:: datasheet/negres_sweep.png

   Small-signal negative resistance of the amplifier against frequency. It stays above the 1.5 kohm
   limit at 3.6 MHz at every corner, and far above the sensor's 500 ohm.

.. figure:: datasheet/duty_amplitude.png

   Squarer duty cycle against the amplitude of a 3.6 MHz sine at its input, 50 mV to 0.8 V peak. It
   stays between 49.3% and 50.8%.

.. figure:: datasheet/startup_envelope.png

   Amplitude at xin after en, from the channel bench's waveform.

.. figure:: datasheet/count_lm.png

   Count over a 10 ms gate against the change of Lm, from the real-number model at tt
   (``make records``).

Model
-----

``rtl/lazosc_model.sv`` is a real-number SystemVerilog model of the sensor, the oscillator and the
squarer that drives the counter's osc_clk. Its inputs are en, lm_scale (Lm relative to 4.42 mH) and
vdd, so that an Lm step or a supply step can be applied during a run. It solves the two equations
above for the frequency and the settled amplitude, grows the envelope cycle by cycle with the growth
constant 2 Lm / (Rneg - Rm) after a settling time, and places each edge of osc_clk where the sine
crosses the squarer's trip level, late by the squarer's delay. Every edge time follows from these
equations and no time step is taken, so a 50 ms gate with the counter takes about 17 s of CPU time in
Icarus 13 (two such gates of model_tb with the tt parameters took 34 s).

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Source
   * - LM, CM, RM, C0
     - The sensor
   * - C1, G1, C2, G2, CF, GF, GM_RE, GM_IM
     - Small-signal open-circuit impedances of the amplifier network (reference, amplifier, squarer
       input and pin loads), inverted into a pi network, at 3.72 MHz
   * - A1 to A3 with C1_Ak, G1_Ak, GM_RE_Ak, GM_IM_Ak
     - Large-signal runs: a sine current in place of the motional arm, with C0 in place, drives xin
       to about 0.25 V, 0.45 V and 0.7 V peak, and the fundamentals at xin and xout give the xin node
       and the transconductance at that amplitude
   * - C1_PER_V, C2_PER_V, GM_PER_V
     - Small-signal runs at the corner's supply plus and minus 50 mV
   * - V_TRIP, T_DELAY
     - The squarer's duty cycle and delay in the large-signal run nearest the oscillation amplitude
   * - T_SETTLE, A_START
     - Fixed: 3 us after en, and 10 uV, as the reference and the motional arm's thermal level set
       them; they shift the start-up only

The model bench (``tools/model_bench.py``, bench model) makes these runs at each corner through the
netlists that signoff gives it, runs the model in Icarus with the counter, and runs a short
transistor oscillation of the same network with the sensor, started near its final amplitude by a
current held in Lm. It takes the transistor frequency once the amplitude has stayed within 2% of its
final value, as the mean of the rising- and falling-edge frequencies of clk, and prints
agreement_ppm, lm_step_pct and the model's own small-signal negative resistance.

.. list-table:: Model against transistors (CI run, extracted netlists)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model frequency (Hz)
     - 3,719,098
     - 3,711,963
     - 3,725,593
   * - Transistor frequency (Hz)
     - 3,719,170
     - 3,711,883
     - 3,725,937
   * - Model amplitude at xin (V peak)
     - 0.452
     - 0.290
     - 0.574
   * - Transistor amplitude at xin (V peak)
     - 0.442
     - 0.269
     - 0.550

``make records`` runs the model bench at tt for the parameters and then the model alone through an Lm
sweep of -3% to +3% and a supply step from 1.7 V to 1.9 V inside a 10 ms gate. The results are in
Model records (``doc/records.rst``). The model holds the supply dependence of the small-signal network
only, so its supply step shows less pulling than the pulling bench on the transistors.
