Model records
=============

Written by tools/records.py (`make records`) from the real-number model with the parameters that
the model bench measured in `signoff sim signoff/lazosc.toml model --corner tt`,
on the extracted amplifier, reference and first squarer stage (lazosc_sqbuf as schematic). Each
count is the counter's own result over a 10 ms gate, read through the serial port.

Count against Lm
----------------

.. list-table::
   :header-rows: 1

   * - Lm change (%)
     - Count over 10 ms
     - Shift (%)
   * - -3.0
     - 75523
     - +1.5340
   * - -2.5
     - 75329
     - +1.2732
   * - -2.0
     - 75137
     - +1.0150
   * - -1.5
     - 74945
     - +0.7569
   * - -1.0
     - 74757
     - +0.5042
   * - -0.5
     - 74569
     - +0.2514
   * - +0.0
     - 74382
     - +0.0000
   * - +0.5
     - 74197
     - -0.2487
   * - +1.0
     - 74013
     - -0.4961
   * - +1.5
     - 73831
     - -0.7408
   * - +2.0
     - 73650
     - -0.9841
   * - +2.5
     - 73470
     - -1.2261
   * - +3.0
     - 73292
     - -1.4654

Count through a supply step
---------------------------

The supply steps from 1.7 V to 1.9 V halfway through the fourth gate. The model holds the supply
dependence of the small-signal network only, so the step moves the count less than the pulling
bench moves the transistors' frequency.

.. list-table::
   :header-rows: 1

   * - Gate
     - Supply at the end of the gate (V)
     - Count over 10 ms
   * - 1
     - 1.70
     - 74380
   * - 2
     - 1.70
     - 74381
   * - 3
     - 1.70
     - 74381
   * - 4
     - 1.90
     - 74382
   * - 5
     - 1.90
     - 74383
   * - 6
     - 1.90
     - 74383
   * - 7
     - 1.90
     - 74383

Pair drift against temperature
==============================

Written by tools/pair_drift.py from ``signoff sim drift/lazosc.toml pair_pulling --corner tt_m20c,tt_27c,tt_70c --at vstep=0 --samples 5``, on the extracted amplifier, reference and
squarer stages joined by the pair's schematic, so the drawn pair's own wiring is left out. Both
channels run at 1.8 V with their sensors 2,000 ppm apart, and each frequency is read from xin
over 72 us to 92 us after the arms are released near their final current, as the mean of the
rising and falling crossing frequencies. Drifts are against 27 C of the same sample, and the
sensor model has no temperature coefficient, so the difference column is the interface's own.

.. list-table::
   :header-rows: 1

   * - Sample
     - Temperature (C)
     - Channel a (ppm)
     - Channel b (ppm)
     - Difference (ppm)
   * - nominal
     - -20
     - -23.64
     - -23.40
     - -0.196
   * - nominal
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - nominal
     - 70
     - -19.67
     - -18.69
     - -0.944
   * - 1
     - -20
     - -25.26
     - -25.07
     - -0.137
   * - 1
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - 1
     - 70
     - -14.68
     - -14.99
     - +0.344
   * - 2
     - -20
     - -22.56
     - -22.50
     - -0.022
   * - 2
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - 2
     - 70
     - -23.94
     - -22.50
     - -1.393
   * - 3
     - -20
     - -23.90
     - -23.75
     - -0.102
   * - 3
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - 3
     - 70
     - -16.42
     - -15.75
     - -0.635
   * - 4
     - -20
     - -22.40
     - -22.45
     - +0.097
   * - 4
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - 4
     - 70
     - -20.21
     - -22.96
     - +2.796
   * - 5
     - -20
     - -21.41
     - -21.09
     - -0.277
   * - 5
     - 27
     - +0.00
     - +0.00
     - +0.000
   * - 5
     - 70
     - -27.01
     - -24.92
     - -2.035
