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

The command ``signoff sim -j 2 benches/mismatch_codes.toml column --corner tt --samples 2`` finished at 2026-12-25 18:38 UTC on the schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - tt_level_0.1_sample_1
     - 1
     - 16
     - 60.31
     - 72.5
     - 0.5599
     - 17
   * - column
     - tt_level_0.1_sample_2
     - 2
     - 16
     - 60.45
     - 72.66
     - 0.5255
     - 36
   * - column
     - tt_level_0.5_sample_1
     - 1
     - 63
     - 245.1
     - 292.7
     - 0.2664
     - 17
   * - column
     - tt_level_0.5_sample_2
     - 2
     - 63
     - 245.4
     - 293
     - 0.1883
     - 36
   * - column
     - tt_level_0.9_sample_1
     - 1
     - 113
     - 446.6
     - 532.1
     - -1.32
     - 17
   * - column
     - tt_level_0.9_sample_2
     - 2
     - 113
     - 446.9
     - 532.4
     - -1.401
     - 36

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
   * - tt_level_0.1
     - 2
     - 0.5427
     - 0.0243
     - 0.5255
     - 0.5599
   * - tt_level_0.5
     - 2
     - 0.2274
     - 0.05523
     - 0.1883
     - 0.2664
   * - tt_level_0.9
     - 2
     - -1.361
     - 0.05717
     - -1.401
     - -1.32

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - codes_mismatch
     - missed on the schematic: -1.40125 LSB (at least -1, at most 1) at tt level=0.9 sample 2; 6 values from -1.4013 to 0.55988, 2 outside
