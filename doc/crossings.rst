Crossings
=========

.. This file is written by crossings/report.py from the tables of make crossings. Do not edit it.

The corners of the CI run are tt, ss_cold and ff_hot. The crossings below are the other combinations
that the specification's ranges allow, defined in crossings/lazosc.toml and run outside CI by
``make crossings``, which calls ``signoff sim crossings/lazosc.toml`` with the block benches negres,
noise, amp_loop, duty, squarer_loop, ref_enable, ref_ramp, ref_loop and channel, once with
``--schematic`` and once on the extracted netlists. Mismatch rows run their 30 samples at every
crossing. Passives are typical except where the name says otherwise. In the extracted run the
amplifier, the reference and the squarer's first stage are extracted and the squarer's buffer stage is
its schematic, which is why signoff writes "on the schematic" beside rows whose bench holds it.

The only row missed at a crossing is the project's swing margin, which is open with its recorded
attempts. Every other row, mismatch rows with their 30 samples included, is met at every crossing on
both netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v7_70c
     - ss
     - 1.7 V
     - 70 C
     - typical
   * - ff_1v7_70c
     - ff
     - 1.7 V
     - 70 C
     - typical
   * - ff_1v9_m20c
     - ff
     - 1.9 V
     - -20 C
     - typical
   * - sf_1v7_m20c
     - sf
     - 1.7 V
     - -20 C
     - typical
   * - sf_1v9_70c
     - sf
     - 1.9 V
     - 70 C
     - typical
   * - fs_1v7_m20c
     - fs
     - 1.7 V
     - -20 C
     - typical
   * - fs_1v9_70c
     - fs
     - 1.9 V
     - 70 C
     - typical
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low

Schematic
---------

Figures at each crossing, without mismatch:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v7_70c
     - ff_1v7_70c
     - ff_1v9_m20c
     - sf_1v7_m20c
     - sf_1v9_70c
     - fs_1v7_m20c
     - fs_1v9_70c
     - tt_rc_high
     - tt_rc_low
   * - function_typical
     - 0.5052
     - -0.478
     - 0.5027
     - 0.5062
     - -0.5007
     - 0.5092
     - 0.5282
     - 0.6583
     - 0.3417
   * - count_error
     - 0.5052
     - -0.478
     - 0.5027
     - 0.5062
     - -0.5007
     - 0.5092
     - 0.5282
     - 0.6583
     - 0.3417
   * - startup_time
     - 72.35
     - 77.47
     - 56.51
     - 65.37
     - 69.13
     - 61.62
     - 87.95
     - 83.53
     - 54.25
   * - supply_current
     - 14.18
     - 14.31
     - 12.73
     - 10.78
     - 15.39
     - 11.36
     - 15.75
     - 12.05
     - 15.21
   * - neg_resistance
     - 2501
     - 2470
     - 2527
     - 2392
     - 2616
     - 2382
     - 2551
     - 1983
     - 3239
   * - amp_noise
     - 8.431
     - 8.559
     - 7.07
     - 7.113
     - 8.287
     - 7.245
     - 8.467
     - 8.161
     - 7.398
   * - amp_bias_loop
     - 112.8
     - 115.2
     - 117.9
     - 114.3
     - 113.5
     - 116.8
     - 114.6
     - 119.8
     - 110.7
   * - duty_cycle vin_peak=0.05
     - 50.14
     - 50.89
     - 50.45
     - 48.49
     - 49.25
     - 51.48
     - 52.03
     - 50.13
     - 50.55
   * - duty_cycle vin_peak=0.2
     - 49.6
     - 49.73
     - 49.64
     - 48.95
     - 49.29
     - 49.97
     - 50.21
     - 49.56
     - 49.72
   * - duty_cycle vin_peak=0.8
     - 49.69
     - 49.66
     - 49.72
     - 49.49
     - 49.71
     - 49.67
     - 49.81
     - 49.66
     - 49.72
   * - squarer_bias_loop
     - 85.95
     - 86.92
     - 85.3
     - 83.79
     - 86.24
     - 85.31
     - 88.39
     - 85.15
     - 86.49
   * - ref_enable
     - 3.011
     - 2.239
     - 1.404
     - 2.182
     - 1.863
     - 2.353
     - 2.059
     - 2.069
     - 2.109
   * - ref_supply_ramp
     - 10.33
     - 9.596
     - 8.895
     - 10.07
     - 9.057
     - 10.07
     - 9.238
     - 9.532
     - 9.594
   * - ref_loop_gain
     - 0.3324
     - 0.3341
     - 0.3344
     - 0.3396
     - 0.3286
     - 0.3393
     - 0.3307
     - 0.3324
     - 0.3336
   * - swing_margin
     - 0.08957
     - 0.03712
     - 0.1291
     - 0.2116
     - 0.07821
     - 0.1124
     - 0.02742
     - 0.1963
     - 0.03258
   * - ref_enable_end
     - 0.9999
     - 1.001
     - 1
     - 1
     - 1
     - 0.9999
     - 1
     - 1
     - 1
   * - ref_ramp_end
     - 0.9999
     - 1.001
     - 1
     - 1
     - 1
     - 0.9999
     - 1
     - 1
     - 1

The worst of each row over all crossings and samples, as signoff printed it:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Whole channel counts a 10 us gate within one count, typical corner
     - at least -1, at most 1
     - 0.65828
     - counts
     - tt_rc_high
     - -0.5007
     - 0.65828
     - met on the schematic
   * - Count of a 10 us gate minus twice the squarer-output frequency times the gate
     - at least -1, at most 1
     - 0.65828
     - counts
     - tt_rc_high
     - -0.5007
     - 0.65828
     - met on the schematic
   * - Enable to 90% of the final oscillation amplitude
     - at most 150
     - 87.953
     - us
     - fs_1v9_70c
     - 54.247
     - 87.953
     - met on the schematic
   * - Whole-channel supply current while oscillating
     - at most 50
     - 15.746
     - uA
     - fs_1v9_70c
     - 10.778
     - 15.746
     - met on the schematic
   * - Small-signal negative resistance at 3.6 MHz
     - at least 1500
     - 1983.1
     - ohm
     - tt_rc_high
     - 1983.1
     - 3239.4
     - met on the schematic
   * - Small-signal negative resistance at 3.6 MHz, mismatch samples
     - at least 1500
     - 1891.7
     - ohm
     - tt_rc_high sample 1
     - 1891.7
     - 3354.4
     - met on the schematic
   * - Sustaining-amplifier input noise at 3.6 MHz, a .noise estimate
     - at most 15
     - 8.5588
     - nV/rtHz
     - ff_1v7_70c
     - 7.0702
     - 8.5588
     - met on the schematic
   * - Phase margin of the amplifier self-bias loop, sensor attached
     - at least 45
     - 110.73
     - deg
     - tt_rc_low
     - 110.73
     - 119.84
     - met on the schematic
   * - Squarer output duty cycle, 3.6 MHz sine of 50 mV to 0.8 V peak
     - at least 45, at most 55
     - 52.028
     - %
     - fs_1v9_70c vin_peak=0.05
     - 48.487
     - 52.028
     - met on the schematic
   * - Squarer output duty cycle, untrimmed, mismatch samples
     - at least 45, at most 55
     - 52.738
     - %
     - fs_1v9_70c vin_peak=0.05 sample 29
     - 47.891
     - 52.738
     - met on the schematic
   * - Phase margin of the squarer first-stage self-bias loop
     - at least 45
     - 83.788
     - deg
     - sf_1v7_m20c
     - 83.788
     - 88.386
     - met on the schematic
   * - Enable to 90% of the final reference current
     - at most 20
     - 3.0105
     - us
     - ss_1v7_70c
     - 1.4037
     - 3.0105
     - met on the schematic
   * - Enable to 90% of the final reference current, mismatch samples
     - at most 20
     - 3.0373
     - us
     - ss_1v7_70c sample 19
     - 1.3952
     - 3.0373
     - met on the schematic
   * - Start of a 10 us supply ramp from 0 V to 90% of the final reference current
     - at most 20
     - 10.331
     - us
     - ss_1v7_70c
     - 8.8947
     - 10.331
     - met on the schematic
   * - Positive-feedback loop gain of the beta multiplier at its operating point
     - at most 0.7
     - 0.33955
     - V/V
     - sf_1v7_m20c
     - 0.32862
     - 0.33955
     - met on the schematic
   * - Room left between the swing at xout and each virtual rail of the amplifier
     - at least 0.1
     - 0.027421
     - V
     - fs_1v9_70c
     - 0.027421
     - 0.21155
     - missed on the schematic
   * - Reference current 28 us to 30 us after enable against the started operating point of the same sample
     - at least 0.95
     - 0.99988
     - ratio
     - ss_1v7_70c
     - 0.99988
     - 1.0008
     - met on the schematic
   * - Reference current at the end of the supply-ramp run against the started operating point of the same sample
     - at least 0.95
     - 0.99987
     - ratio
     - ss_1v7_70c
     - 0.99987
     - 1.0008
     - met on the schematic
   * - Top-limiter current against the bottom-limiter current, mismatch samples, so that the bottom limiter keeps control of the core
     - at least 1.1
     - 1.2937
     - ratio
     - sf_1v7_m20c sample 15
     - 1.2937
     - 1.6445
     - met on the schematic

Extracted layouts
-----------------

Figures at each crossing, without mismatch:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v7_70c
     - ff_1v7_70c
     - ff_1v9_m20c
     - sf_1v7_m20c
     - sf_1v9_70c
     - fs_1v7_m20c
     - fs_1v9_70c
     - tt_rc_high
     - tt_rc_low
   * - function_typical
     - -0.3844
     - 0.6257
     - -0.3836
     - -0.3804
     - 0.611
     - -0.3783
     - 0.6307
     - -0.2433
     - 0.4655
   * - count_error
     - -0.3844
     - 0.6257
     - -0.3836
     - -0.3804
     - 0.611
     - -0.3783
     - 0.6307
     - -0.2433
     - 0.4655
   * - startup_time
     - 73.81
     - 85.92
     - 59.56
     - 66.82
     - 70.31
     - 64.67
     - 87.81
     - 83.11
     - 54.07
   * - supply_current
     - 14.63
     - 15.1
     - 13.27
     - 10.97
     - 15.81
     - 11.56
     - 16.55
     - 12.42
     - 16
   * - neg_resistance
     - 2246
     - 2206
     - 2229
     - 2132
     - 2338
     - 2117
     - 2284
     - 1791
     - 2862
   * - amp_noise
     - 8.426
     - 8.554
     - 7.066
     - 7.109
     - 8.283
     - 7.24
     - 8.462
     - 8.158
     - 7.392
   * - amp_bias_loop
     - 106.5
     - 106.5
     - 151.9
     - 151.2
     - 106
     - 105.1
     - 107.6
     - 136.4
     - 103.6
   * - duty_cycle vin_peak=0.05
     - 49.81
     - 50.29
     - 50.28
     - 49.12
     - 49.53
     - 50.55
     - 50.89
     - 49.85
     - 50.09
   * - duty_cycle vin_peak=0.2
     - 49.54
     - 49.48
     - 49.65
     - 49.35
     - 49.58
     - 49.52
     - 49.7
     - 49.5
     - 49.71
   * - duty_cycle vin_peak=0.8
     - 49.64
     - 49.57
     - 49.74
     - 49.58
     - 49.81
     - 49.46
     - 49.65
     - 49.65
     - 49.68
   * - squarer_bias_loop
     - 67.25
     - 69.03
     - 63.17
     - 60.58
     - 67.28
     - 64.46
     - 74.05
     - 66.95
     - 64.2
   * - ref_enable
     - 3.285
     - 2.441
     - 1.534
     - 2.385
     - 2.038
     - 2.565
     - 2.241
     - 2.261
     - 2.301
   * - ref_supply_ramp
     - 10.57
     - 9.789
     - 9.165
     - 10.5
     - 9.297
     - 10.33
     - 9.374
     - 9.742
     - 9.861
   * - ref_loop_gain
     - 0.3324
     - 0.3341
     - 0.3344
     - 0.3396
     - 0.3286
     - 0.3394
     - 0.3307
     - 0.3324
     - 0.3336
   * - swing_margin
     - 0.1406
     - 0.05835
     - 0.2025
     - 0.27
     - 0.1362
     - 0.1747
     - 0.04221
     - 0.2585
     - 0.06498
   * - ref_enable_end
     - 0.9999
     - 1.001
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ref_ramp_end
     - 0.9999
     - 1.001
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The worst of each row over all crossings and samples, as signoff printed it:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Whole channel counts a 10 us gate within one count, typical corner
     - at least -1, at most 1
     - 0.63074
     - counts
     - fs_1v9_70c
     - -0.38438
     - 0.63074
     - met on the schematic
   * - Count of a 10 us gate minus twice the squarer-output frequency times the gate
     - at least -1, at most 1
     - 0.63074
     - counts
     - fs_1v9_70c
     - -0.38438
     - 0.63074
     - met on the schematic
   * - Enable to 90% of the final oscillation amplitude
     - at most 150
     - 87.805
     - us
     - fs_1v9_70c
     - 54.069
     - 87.805
     - met on the schematic
   * - Whole-channel supply current while oscillating
     - at most 50
     - 16.554
     - uA
     - fs_1v9_70c
     - 10.973
     - 16.554
     - met on the schematic
   * - Small-signal negative resistance at 3.6 MHz
     - at least 1500
     - 1791
     - ohm
     - tt_rc_high
     - 1791
     - 2861.7
     - met on the schematic
   * - Small-signal negative resistance at 3.6 MHz, mismatch samples
     - at least 1500
     - 1712.9
     - ohm
     - tt_rc_high sample 16
     - 1712.9
     - 2985.2
     - met on the schematic
   * - Sustaining-amplifier input noise at 3.6 MHz, a .noise estimate
     - at most 15
     - 8.5539
     - nV/rtHz
     - ff_1v7_70c
     - 7.0662
     - 8.5539
     - met on the schematic
   * - Phase margin of the amplifier self-bias loop, sensor attached
     - at least 45
     - 103.56
     - deg
     - tt_rc_low
     - 103.56
     - 151.86
     - met on the schematic
   * - Squarer output duty cycle, 3.6 MHz sine of 50 mV to 0.8 V peak
     - at least 45, at most 55
     - 50.889
     - %
     - fs_1v9_70c vin_peak=0.05
     - 49.12
     - 50.889
     - met on the schematic
   * - Squarer output duty cycle, untrimmed, mismatch samples
     - at least 45, at most 55
     - 47.829
     - %
     - sf_1v7_m20c vin_peak=0.05 sample 1
     - 47.829
     - 51.998
     - met on the schematic
   * - Phase margin of the squarer first-stage self-bias loop
     - at least 45
     - 60.58
     - deg
     - sf_1v7_m20c
     - 60.58
     - 74.049
     - met on the schematic
   * - Enable to 90% of the final reference current
     - at most 20
     - 3.285
     - us
     - ss_1v7_70c
     - 1.5342
     - 3.285
     - met
   * - Enable to 90% of the final reference current, mismatch samples
     - at most 20
     - 3.3033
     - us
     - ss_1v7_70c sample 16
     - 1.5161
     - 3.3033
     - met
   * - Start of a 10 us supply ramp from 0 V to 90% of the final reference current
     - at most 20
     - 10.571
     - us
     - ss_1v7_70c
     - 9.1646
     - 10.571
     - met
   * - Positive-feedback loop gain of the beta multiplier at its operating point
     - at most 0.7
     - 0.33956
     - V/V
     - sf_1v7_m20c
     - 0.32863
     - 0.33956
     - met
   * - Room left between the swing at xout and each virtual rail of the amplifier
     - at least 0.1
     - 0.042211
     - V
     - fs_1v9_70c
     - 0.042211
     - 0.27003
     - missed on the schematic
   * - Reference current 28 us to 30 us after enable against the started operating point of the same sample
     - at least 0.95
     - 0.99988
     - ratio
     - ss_1v7_70c
     - 0.99988
     - 1.0008
     - met
   * - Reference current at the end of the supply-ramp run against the started operating point of the same sample
     - at least 0.95
     - 0.99988
     - ratio
     - ss_1v7_70c
     - 0.99988
     - 1.0008
     - met
   * - Top-limiter current against the bottom-limiter current, mismatch samples, so that the bottom limiter keeps control of the core
     - at least 1.1
     - 1.3094
     - ratio
     - sf_1v7_m20c sample 10
     - 1.3094
     - 1.6318
     - met
