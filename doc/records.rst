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
