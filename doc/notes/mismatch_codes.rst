Mismatch codes
==============

This note is written by benches/record.py after ``make mismatch_codes``. Edit the generator or rerun the target rather than editing the note.

The whole-column bench converts the pixel at 10, 50 and 90 percent of full scale on mismatch
samples, each with its own test-mode trim search. The spread of the code error between samples
at one level is the column fixed-pattern offset, and its change with level shows how much of it
the trim, found at VCM, leaves at the ends of the ramp. Each code error must stay within one
LSB, as in the row codes.

Run
---

The command ``signoff sim -j 8 benches/mismatch_codes.toml column`` finished at 2026-12-26 05:37 UTC at commit 83a10fe, on the extracted (comparator, trim) and schematic netlists, and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seed
     - code
     - held_mv
     - column_swing_mv
     - code_error_lsb
     - trim_code
   * - column
     - ff_hot_level_0.1_sample_1
     - 1
     - 20
     - 77.51
     - 94.52
     - 0.1582
     - 45
   * - column
     - ff_hot_level_0.1_sample_10
     - 10
     - 20
     - 76.28
     - 92.46
     - 0.4724
     - 35
   * - column
     - ff_hot_level_0.1_sample_2
     - 2
     - 20
     - 76.3
     - 92.64
     - 0.4678
     - 20
   * - column
     - ff_hot_level_0.1_sample_3
     - 3
     - 20
     - 78.03
     - 95.19
     - 0.02526
     - 15
   * - column
     - ff_hot_level_0.1_sample_4
     - 4
     - 20
     - 76.3
     - 92.63
     - 0.4664
     - 23
   * - column
     - ff_hot_level_0.1_sample_5
     - 5
     - 19
     - 71.42
     - 87.24
     - 0.7173
     - 29
   * - column
     - ff_hot_level_0.1_sample_6
     - 6
     - 19
     - 72.64
     - 89.01
     - 0.4041
     - 9
   * - column
     - ff_hot_level_0.1_sample_7
     - 7
     - 20
     - 78.07
     - 94.35
     - 0.01522
     - 16
   * - column
     - ff_hot_level_0.1_sample_8
     - 8
     - 19
     - 74.36
     - 91.02
     - -0.03629
     - 31
   * - column
     - ff_hot_level_0.1_sample_9
     - 9
     - 20
     - 78.35
     - 95.62
     - -0.05845
     - 40
   * - column
     - ff_hot_level_0.5_sample_1
     - 1
     - 63
     - 246.9
     - 299.6
     - -0.2108
     - 45
   * - column
     - ff_hot_level_0.5_sample_10
     - 10
     - 64
     - 247.8
     - 300.2
     - 0.5599
     - 35
   * - column
     - ff_hot_level_0.5_sample_2
     - 2
     - 63
     - 247.1
     - 299.4
     - -0.2607
     - 20
   * - column
     - ff_hot_level_0.5_sample_3
     - 3
     - 64
     - 247.1
     - 299.9
     - 0.7456
     - 15
   * - column
     - ff_hot_level_0.5_sample_4
     - 4
     - 64
     - 247
     - 299.3
     - 0.7742
     - 23
   * - column
     - ff_hot_level_0.5_sample_5
     - 5
     - 63
     - 245.6
     - 298.2
     - 0.1293
     - 29
   * - column
     - ff_hot_level_0.5_sample_6
     - 6
     - 63
     - 245.5
     - 298.3
     - 0.1618
     - 9
   * - column
     - ff_hot_level_0.5_sample_7
     - 7
     - 64
     - 248.1
     - 300.2
     - 0.4823
     - 16
   * - column
     - ff_hot_level_0.5_sample_8
     - 8
     - 63
     - 245.4
     - 298.1
     - 0.1673
     - 31
   * - column
     - ff_hot_level_0.5_sample_9
     - 9
     - 63
     - 247.2
     - 300.1
     - -0.2889
     - 40
   * - column
     - ff_hot_level_0.9_sample_1
     - 1
     - 112
     - 444.4
     - 537.7
     - -1.754
     - 45
   * - column
     - ff_hot_level_0.9_sample_10
     - 10
     - 114
     - 446
     - 539.2
     - -0.1695
     - 35
   * - column
     - ff_hot_level_0.9_sample_2
     - 2
     - 114
     - 444.7
     - 537.7
     - 0.1566
     - 20
   * - column
     - ff_hot_level_0.9_sample_3
     - 3
     - 115
     - 444.9
     - 538.5
     - 1.097
     - 15
   * - column
     - ff_hot_level_0.9_sample_4
     - 4
     - 115
     - 445.1
     - 538.4
     - 1.042
     - 23
   * - column
     - ff_hot_level_0.9_sample_5
     - 5
     - 114
     - 444.2
     - 537.8
     - 0.2719
     - 29
   * - column
     - ff_hot_level_0.9_sample_6
     - 6
     - 115
     - 443.5
     - 537.2
     - 1.473
     - 9
   * - column
     - ff_hot_level_0.9_sample_7
     - 7
     - 116
     - 446.4
     - 539.3
     - 1.73
     - 16
   * - column
     - ff_hot_level_0.9_sample_8
     - 8
     - 113
     - 443.3
     - 536.7
     - -0.4738
     - 31
   * - column
     - ff_hot_level_0.9_sample_9
     - 9
     - 113
     - 444.8
     - 538.3
     - -0.8576
     - 40
   * - column
     - ss_cold_level_0.1_sample_1
     - 1
     - 14
     - 53.2
     - 64.82
     - 0.3801
     - 39
   * - column
     - ss_cold_level_0.1_sample_10
     - 10
     - 14
     - 54.32
     - 65.58
     - 0.09441
     - 36
   * - column
     - ss_cold_level_0.1_sample_2
     - 2
     - 14
     - 53.68
     - 65.03
     - 0.2572
     - 20
   * - column
     - ss_cold_level_0.1_sample_3
     - 3
     - 14
     - 53.24
     - 64.74
     - 0.3711
     - 20
   * - column
     - ss_cold_level_0.1_sample_4
     - 4
     - 14
     - 53.78
     - 65.01
     - 0.2317
     - 28
   * - column
     - ss_cold_level_0.1_sample_5
     - 5
     - 14
     - 52.97
     - 64.61
     - 0.4404
     - 33
   * - column
     - ss_cold_level_0.1_sample_6
     - 6
     - 14
     - 52.61
     - 64.68
     - 0.5323
     - 12
   * - column
     - ss_cold_level_0.1_sample_7
     - 7
     - 14
     - 54.1
     - 65.22
     - 0.1493
     - 17
   * - column
     - ss_cold_level_0.1_sample_8
     - 8
     - 14
     - 52.41
     - 64.13
     - 0.5819
     - 28
   * - column
     - ss_cold_level_0.1_sample_9
     - 9
     - 14
     - 53.01
     - 64.75
     - 0.429
     - 32
   * - column
     - ss_cold_level_0.5_sample_1
     - 1
     - 61
     - 236.9
     - 287.1
     - 0.3633
     - 39
   * - column
     - ss_cold_level_0.5_sample_10
     - 10
     - 62
     - 238.6
     - 288.6
     - 0.9295
     - 36
   * - column
     - ss_cold_level_0.5_sample_2
     - 2
     - 61
     - 237.6
     - 287.5
     - 0.1668
     - 20
   * - column
     - ss_cold_level_0.5_sample_3
     - 3
     - 61
     - 236.8
     - 286.8
     - 0.3823
     - 20
   * - column
     - ss_cold_level_0.5_sample_4
     - 4
     - 61
     - 237.3
     - 287.1
     - 0.261
     - 28
   * - column
     - ss_cold_level_0.5_sample_5
     - 5
     - 61
     - 236.6
     - 286.8
     - 0.4399
     - 33
   * - column
     - ss_cold_level_0.5_sample_6
     - 6
     - 61
     - 236.4
     - 287.2
     - 0.4698
     - 12
   * - column
     - ss_cold_level_0.5_sample_7
     - 7
     - 61
     - 238.2
     - 287.9
     - 0.009699
     - 17
   * - column
     - ss_cold_level_0.5_sample_8
     - 8
     - 61
     - 235.6
     - 285.8
     - 0.6818
     - 28
   * - column
     - ss_cold_level_0.5_sample_9
     - 9
     - 61
     - 236.9
     - 287.2
     - 0.3539
     - 32
   * - column
     - ss_cold_level_0.9_sample_1
     - 1
     - 111
     - 433.8
     - 524.7
     - -0.0558
     - 39
   * - column
     - ss_cold_level_0.9_sample_10
     - 10
     - 112
     - 436
     - 526.7
     - 0.3914
     - 36
   * - column
     - ss_cold_level_0.9_sample_2
     - 2
     - 111
     - 434.6
     - 525.1
     - -0.2592
     - 20
   * - column
     - ss_cold_level_0.9_sample_3
     - 3
     - 112
     - 434.2
     - 524.9
     - 0.842
     - 20
   * - column
     - ss_cold_level_0.9_sample_4
     - 4
     - 112
     - 434.7
     - 525.2
     - 0.7223
     - 28
   * - column
     - ss_cold_level_0.9_sample_5
     - 5
     - 112
     - 434.2
     - 525.2
     - 0.8404
     - 33
   * - column
     - ss_cold_level_0.9_sample_6
     - 6
     - 112
     - 433.5
     - 524.9
     - 1.021
     - 12
   * - column
     - ss_cold_level_0.9_sample_7
     - 7
     - 112
     - 435.8
     - 526.2
     - 0.4257
     - 17
   * - column
     - ss_cold_level_0.9_sample_8
     - 8
     - 111
     - 432.7
     - 523.5
     - 0.2295
     - 28
   * - column
     - ss_cold_level_0.9_sample_9
     - 9
     - 111
     - 434.1
     - 525.1
     - -0.1223
     - 32
   * - column
     - tt_level_0.1_sample_1
     - 1
     - 15
     - 59.48
     - 72.42
     - -0.226
     - 41
   * - column
     - tt_level_0.1_sample_10
     - 10
     - 16
     - 60.59
     - 73.18
     - 0.4877
     - 35
   * - column
     - tt_level_0.1_sample_2
     - 2
     - 16
     - 59.96
     - 72.61
     - 0.6495
     - 21
   * - column
     - tt_level_0.1_sample_3
     - 3
     - 15
     - 59.63
     - 72.6
     - -0.2653
     - 19
   * - column
     - tt_level_0.1_sample_4
     - 4
     - 16
     - 60.11
     - 72.71
     - 0.6127
     - 27
   * - column
     - tt_level_0.1_sample_5
     - 5
     - 16
     - 59.32
     - 72.32
     - 0.8152
     - 32
   * - column
     - tt_level_0.1_sample_6
     - 6
     - 15
     - 59.07
     - 72.37
     - -0.122
     - 13
   * - column
     - tt_level_0.1_sample_7
     - 7
     - 16
     - 60.41
     - 72.78
     - 0.5338
     - 18
   * - column
     - tt_level_0.1_sample_8
     - 8
     - 15
     - 58.73
     - 71.82
     - -0.03383
     - 29
   * - column
     - tt_level_0.1_sample_9
     - 9
     - 15
     - 59.49
     - 72.52
     - -0.2295
     - 35
   * - column
     - tt_level_0.5_sample_1
     - 1
     - 62
     - 241.6
     - 292.6
     - 0.155
     - 41
   * - column
     - tt_level_0.5_sample_10
     - 10
     - 63
     - 243.3
     - 294.1
     - 0.7269
     - 35
   * - column
     - tt_level_0.5_sample_2
     - 2
     - 62
     - 242.3
     - 293
     - -0.03509
     - 21
   * - column
     - tt_level_0.5_sample_3
     - 3
     - 62
     - 241.7
     - 292.7
     - 0.1343
     - 19
   * - column
     - tt_level_0.5_sample_4
     - 4
     - 62
     - 242.1
     - 292.8
     - 0.01722
     - 27
   * - column
     - tt_level_0.5_sample_5
     - 5
     - 62
     - 241.5
     - 292.7
     - 0.1679
     - 32
   * - column
     - tt_level_0.5_sample_6
     - 6
     - 62
     - 241.2
     - 292.6
     - 0.2634
     - 13
   * - column
     - tt_level_0.5_sample_7
     - 7
     - 63
     - 243
     - 293.4
     - 0.8002
     - 18
   * - column
     - tt_level_0.5_sample_8
     - 8
     - 62
     - 240.5
     - 291.6
     - 0.4267
     - 29
   * - column
     - tt_level_0.5_sample_9
     - 9
     - 62
     - 241.6
     - 292.7
     - 0.1416
     - 35
   * - column
     - tt_level_0.9_sample_1
     - 1
     - 112
     - 440.1
     - 531.9
     - -0.6617
     - 41
   * - column
     - tt_level_0.9_sample_10
     - 10
     - 113
     - 442.2
     - 534
     - -0.2156
     - 35
   * - column
     - tt_level_0.9_sample_2
     - 2
     - 113
     - 440.9
     - 532.3
     - 0.1384
     - 21
   * - column
     - tt_level_0.9_sample_3
     - 3
     - 114
     - 440.7
     - 532.5
     - 1.193
     - 19
   * - column
     - tt_level_0.9_sample_4
     - 4
     - 113
     - 441.1
     - 532.8
     - 0.06668
     - 27
   * - column
     - tt_level_0.9_sample_5
     - 5
     - 113
     - 440.8
     - 532.9
     - 0.152
     - 32
   * - column
     - tt_level_0.9_sample_6
     - 6
     - 113
     - 439.8
     - 532.1
     - 0.4006
     - 13
   * - column
     - tt_level_0.9_sample_7
     - 7
     - 114
     - 442.2
     - 533.5
     - 0.8008
     - 18
   * - column
     - tt_level_0.9_sample_8
     - 8
     - 112
     - 439.2
     - 531
     - -0.4275
     - 29
   * - column
     - tt_level_0.9_sample_9
     - 9
     - 112
     - 440.4
     - 532.3
     - -0.7307
     - 35

Spread over the samples
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner and level
     - Runs
     - Mean code_error_lsb
     - Sigma
     - Least
     - Greatest
   * - ff_hot_level_0.1
     - 10
     - 0.2632
     - 0.2739
     - -0.05845
     - 0.7173
   * - ff_hot_level_0.5
     - 10
     - 0.226
     - 0.4024
     - -0.2889
     - 0.7742
   * - ff_hot_level_0.9
     - 10
     - 0.2516
     - 1.105
     - -1.754
     - 1.73
   * - ss_cold_level_0.1
     - 10
     - 0.3468
     - 0.1602
     - 0.09441
     - 0.5819
   * - ss_cold_level_0.5
     - 10
     - 0.4058
     - 0.2573
     - 0.009699
     - 0.9295
   * - ss_cold_level_0.9
     - 10
     - 0.4035
     - 0.4502
     - -0.2592
     - 1.021
   * - tt_level_0.1
     - 10
     - 0.2222
     - 0.4322
     - -0.2653
     - 0.8152
   * - tt_level_0.5
     - 10
     - 0.2798
     - 0.2846
     - -0.03509
     - 0.8002
   * - tt_level_0.9
     - 10
     - 0.07164
     - 0.6167
     - -0.7307
     - 1.193

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - codes_mismatch
     - missed on the schematic: -1.75445 LSB (at least -1, at most 1) at ff_hot level=0.9 sample 1; 90 values from -1.7545 to 1.7304, 7 outside
