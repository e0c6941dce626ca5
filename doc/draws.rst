Draws beyond CI
===============

This file is written by ``make draws`` (``benches/draws.py``) from the runs of commit 5868ee6 (amplifier, trimmed parts) and a8e0819 (bias at rest), which share one circuit,
with mismatch seed 1, whose draws CI never runs. Every figure is a simulation of the
extracted bandgap_core with the other cells as schematics.

Amplifier offset
----------------

The bound is the sigma times its one-sided 95% confidence factor for the number of draws.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Temperature (C)
     - Draws
     - Sigma (mV)
     - Bound (mV)
     - Line (mV)
     - State
   * - offset_a1
     - tt
     - -40
     - 200
     - 0.1048
     - 0.1143
     - 0.2
     - met
   * - offset_a1
     - tt
     - 27
     - 200
     - 0.1087
     - 0.1186
     - 0.2
     - met
   * - offset_a1
     - tt
     - 125
     - 200
     - 0.1080
     - 0.1178
     - 0.2
     - met
   * - offset_a23
     - tt
     - -40
     - 200
     - 0.2187
     - 0.2385
     - 0.35
     - met
   * - offset_a23
     - tt
     - 27
     - 200
     - 0.2271
     - 0.2476
     - 0.35
     - met
   * - offset_a23
     - tt
     - 125
     - 200
     - 0.2272
     - 0.2477
     - 0.35
     - met
   * - offset_a1
     - ss_cold
     - -40
     - 200
     - 0.1048
     - 0.1143
     - 0.2
     - met
   * - offset_a1
     - ss_cold
     - 27
     - 200
     - 0.1093
     - 0.1192
     - 0.2
     - met
   * - offset_a1
     - ss_cold
     - 125
     - 200
     - 0.1084
     - 0.1182
     - 0.2
     - met
   * - offset_a23
     - ss_cold
     - -40
     - 200
     - 0.2190
     - 0.2388
     - 0.35
     - met
   * - offset_a23
     - ss_cold
     - 27
     - 200
     - 0.2283
     - 0.2490
     - 0.35
     - met
   * - offset_a23
     - ss_cold
     - 125
     - 200
     - 0.2276
     - 0.2482
     - 0.35
     - met

Offset caused at rest
---------------------

The offset that the amplifier's start-up aids cause at rest, as magnitudes, against a tenth of
the offset line.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Temperature (C)
     - Draws
     - Mean (uV)
     - Sigma (uV)
     - Mean + 6 sigma (uV)
     - Largest (uV)
     - Tenth of line (uV)
     - State
   * - rest_offset_a1
     - tt
     - -40
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.001
     - 20
     - met
   * - rest_offset_a1
     - tt
     - 27
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.001
     - 20
     - met
   * - rest_offset_a1
     - tt
     - 125
     - 200
     - 0.005
     - 0.004
     - 0.028
     - 0.018
     - 20
     - met
   * - rest_offset_a23
     - tt
     - -40
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.002
     - 35
     - met
   * - rest_offset_a23
     - tt
     - 27
     - 200
     - 0.000
     - 0.000
     - 0.003
     - 0.002
     - 35
     - met
   * - rest_offset_a23
     - tt
     - 125
     - 200
     - 0.014
     - 0.010
     - 0.075
     - 0.056
     - 35
     - met
   * - rest_offset_a1
     - ss_cold
     - -40
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.001
     - 20
     - met
   * - rest_offset_a1
     - ss_cold
     - 27
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.001
     - 20
     - met
   * - rest_offset_a1
     - ss_cold
     - 125
     - 200
     - 0.007
     - 0.005
     - 0.040
     - 0.025
     - 20
     - met
   * - rest_offset_a23
     - ss_cold
     - -40
     - 200
     - 0.000
     - 0.000
     - 0.002
     - 0.001
     - 35
     - met
   * - rest_offset_a23
     - ss_cold
     - 27
     - 200
     - 0.001
     - 0.000
     - 0.003
     - 0.002
     - 35
     - met
   * - rest_offset_a23
     - ss_cold
     - 125
     - 200
     - 0.020
     - 0.015
     - 0.110
     - 0.082
     - 35
     - met

Bias at rest
------------

The start-up kick into ve1 and the multiplier's start-up current at rest (nA), and the least
saturation margin of the bias devices (V), at the end of the start-up bench's record. The reach
is the mean plus 6 sigma of a current, or the mean less 6 sigma of the margin.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Temperature (C)
     - Draws
     - Mean
     - Sigma
     - Reach
     - Worst
     - Limit
     - State
   * - kick_rest_draws
     - tt
     - -40
     - 40
     - 6.786e-12
     - 2.2e-12
     - 1.998e-11
     - 1.222e-11
     - 2
     - met
   * - kick_rest_draws
     - tt
     - 125
     - 40
     - 0.001313
     - 0.000245
     - 0.002781
     - 0.001875
     - 2
     - met
   * - startup_rest_draws
     - tt
     - -40
     - 40
     - 6.236e-08
     - 1.08e-08
     - 1.274e-07
     - 8.135e-08
     - 5
     - met
   * - startup_rest_draws
     - tt
     - 125
     - 40
     - 0.00672
     - 0.000694
     - 0.01088
     - 0.007902
     - 5
     - met
   * - bias_margin_draws
     - tt
     - -40
     - 40
     - 0.05387
     - 0.00259
     - 0.03832
     - 0.0494
     - 0
     - met
   * - bias_margin_draws
     - tt
     - 125
     - 40
     - 0.06699
     - 0.00231
     - 0.05316
     - 0.06282
     - 0
     - met

Trimmed parts
-------------

Each part is trimmed by the production procedure at 27 C and swept from -40 to 125 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Parts
     - Median
     - Sigma
     - Range
   * - drift
     - tt
     - 30
     - 10.56
     - 6.26
     - 1.932 to 30.74
   * - drift_insert_low
     - tt
     - 30
     - 9.614
     - 8.22
     - 1.596 to 37
   * - drift_insert_high
     - tt
     - 30
     - 10.9
     - 6.74
     - 1.31 to 24.43
   * - vref_trimmed
     - tt
     - 30
     - 0.6
     - 0.000316
     - 0.5994 to 0.6006
   * - drift
     - ss_cold
     - 30
     - 9.723
     - 8.05
     - 1.735 to 34.31
   * - drift_insert_low
     - ss_cold
     - 30
     - 12.15
     - 10.1
     - 2.427 to 40.54
   * - drift_insert_high
     - ss_cold
     - 30
     - 11.01
     - 6.15
     - 2.156 to 28.04
   * - vref_trimmed
     - ss_cold
     - 30
     - 0.5998
     - 0.000278
     - 0.5994 to 0.6006
   * - drift
     - ff_hot
     - 30
     - 9.905
     - 5.96
     - 1.836 to 24.87
   * - drift_insert_low
     - ff_hot
     - 30
     - 11.32
     - 6.29
     - 1.718 to 28.13
   * - drift_insert_high
     - ff_hot
     - 30
     - 13.21
     - 8.64
     - 2.161 to 31.35
   * - vref_trimmed
     - ff_hot
     - 30
     - 0.5999
     - 0.000382
     - 0.5995 to 0.6006

Parts over the drift limit, whose causes are given in the failure notes:

- tt sample 10027, row drift_insert_low: 37.0 ppm/C, highest at -40 C and lowest at 125 C, +1.51 mV at -40 C and -2.16 mV at 125 C against 27 C
- ss_cold sample 10027, row drift_insert_low: 40.5 ppm/C, highest at -40 C and lowest at 125 C, +1.55 mV at -40 C and -2.46 mV at 125 C against 27 C

Run time
--------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (s)
     - CPU (s)
   * - amp_tt
     - 505
     - 2788
   * - amp_ss_cold
     - 488
     - 2732
   * - bias_tt
     - 2383
     - 5597
   * - bias_ss_cold
     - 2352
     - 5459
   * - trim_tt
     - 461
     - 2525
   * - trim_ss_cold
     - 756
     - 3204
   * - trim_ff_hot
     - 528
     - 2698
