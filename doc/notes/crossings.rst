Crossings
=========

This note is written by benches/record.py after ``make crossings``. Edit the generator or rerun the target rather than editing the note.

Each block's shortest bench is run once, without mismatch, at corners that cross the locked
ones. The locked corners pair slow devices with the low supplies and fast devices with the high
ones, and the passives follow the devices. The crossings swap each of those pairings:

* slow_cold_high: ss devices at -20 C with both supplies high (VDD18 1.89 V, VDD33 3.47 V).
* fast_hot_low: ff devices at 85 C with both supplies low (VDD18 1.71 V, VDD33 3.13 V).
* slow_low_rc: ss devices at -20 C with low resistance and capacitance.
* fast_high_rc: ff devices at 85 C with high resistance and capacitance.

The benches are decision (comparator and latch), trim, tail (sink branch and tail bias), noise,
offset (comparator with the trim search) and column at mid scale (pixel, CDS and the whole
column). Each row carries the limit of its locked counterpart.

Run
---

The command ``signoff sim -j 8 benches/crossings.toml column offset decision trim noise tail`` finished at 2026-12-26 05:46 UTC at commit 83a10fe, on the extracted (comparator, trim) and schematic netlists, and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seed
     - Figures
   * - column
     - fast_high_rc_level_0.5
     - no mismatch
     - code 61, code_error_lsb -0.1054
   * - column
     - fast_hot_low_level_0.5
     - no mismatch
     - code 62, code_error_lsb 0.6737
   * - column
     - slow_cold_high_level_0.5
     - no mismatch
     - code 63, code_error_lsb 0.6261
   * - column
     - slow_low_rc_level_0.5
     - no mismatch
     - code 62, code_error_lsb 0.4245
   * - decision
     - fast_high_rc
     - no mismatch
     - decision_ns 1.795
   * - decision
     - fast_hot_low
     - no mismatch
     - decision_ns 1.866
   * - decision
     - slow_cold_high
     - no mismatch
     - decision_ns 2.371
   * - decision
     - slow_low_rc
     - no mismatch
     - decision_ns 2.88
   * - noise
     - fast_high_rc
     - no mismatch
     - read_noise_mv 0.8988, comparator_noise_mv 0.8511
   * - noise
     - fast_hot_low
     - no mismatch
     - read_noise_mv 0.8806, comparator_noise_mv 0.8271
   * - noise
     - slow_cold_high
     - no mismatch
     - read_noise_mv 0.3973, comparator_noise_mv 0.3062
   * - noise
     - slow_low_rc
     - no mismatch
     - read_noise_mv 0.3946, comparator_noise_mv 0.2933
   * - offset
     - fast_high_rc
     - no mismatch
     - offset_mv 0.2485, code 31
   * - offset
     - fast_hot_low
     - no mismatch
     - offset_mv 0.2192, code 31
   * - offset
     - slow_cold_high
     - no mismatch
     - offset_mv 0.07358, code 31
   * - offset
     - slow_low_rc
     - no mismatch
     - offset_mv 0.1888, code 31
   * - tail
     - fast_high_rc
     - no mismatch
     - tail_change_pct 0.09063
   * - tail
     - fast_hot_low
     - no mismatch
     - tail_change_pct 0.2674
   * - tail
     - slow_cold_high
     - no mismatch
     - tail_change_pct 0.4306
   * - tail
     - slow_low_rc
     - no mismatch
     - tail_change_pct 0.08788
   * - trim
     - fast_high_rc
     - no mismatch
     - span_down_mv 38.29, span_up_mv 37.14, step0_mv 1.245, half_step_lsb 0.451, gap_lsb 0.3529, carry_worst_lsb 0.5804, margin_mv 419.7
   * - trim
     - fast_hot_low
     - no mismatch
     - span_down_mv 36.61, span_up_mv 35.21, step0_mv 1.187, half_step_lsb 0.4486, gap_lsb 0.3786, carry_worst_lsb 0.5761, margin_mv 402.4
   * - trim
     - slow_cold_high
     - no mismatch
     - span_down_mv 39.33, span_up_mv 36.4, step0_mv 1.187, half_step_lsb 0.4568, gap_lsb 0.6749, carry_worst_lsb 1.675, margin_mv 186.2
   * - trim
     - slow_low_rc
     - no mismatch
     - span_down_mv 41.12, span_up_mv 33.98, step0_mv 1.157, half_step_lsb 0.4599, gap_lsb 0.8101, carry_worst_lsb 1.81, margin_mv 112.6

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - conversion
     - met on the schematic: 0.673731 LSB (at least -1, at most 1) at fast_hot_low level=0.5; 4 values from -0.1054 to 0.67373
   * - offset_after_trim
     - met on the schematic: 0.248499 mV (at most 1) at fast_high_rc; 4 values from 0.073584 to 0.2485
   * - decision_time
     - met on the schematic: 2.87992 ns (at most 3.5) at slow_low_rc; 4 values from 1.7951 to 2.8799
   * - trim_span_down
     - met on the schematic: 36.6113 mV (at least 24) at fast_hot_low; 4 values from 36.611 to 41.118
   * - trim_span_up
     - met on the schematic: 33.9795 mV (at least 24) at slow_low_rc; 4 values from 33.98 to 37.144
   * - trim_half_step
     - met on the schematic: 0.44856 LSB (at least 0.35, at most 0.65) at fast_hot_low; 4 values from 0.44856 to 0.45992
   * - trim_gap
     - missed on the schematic: 0.810127 LSB (at most 0.5) at slow_low_rc; 4 values from 0.35294 to 0.81013, 2 outside
   * - trim_carry_step
     - missed on the schematic: 1.81013 LSB (at least 0.5, at most 1.5) at slow_low_rc; 4 values from 0.57613 to 1.8101, 2 outside
   * - trim_margin
     - met on the schematic: 112.577 mV (at least 0) at slow_low_rc; 4 values from 112.58 to 419.75
   * - read_noise
     - missed on the schematic: 0.89875 mV rms (at most 0.8) at fast_high_rc; 4 values from 0.39463 to 0.89875, 2 outside
   * - tail_change
     - met on the schematic: 0.430622 % (at most 1) at slow_cold_high; 4 values from 0.087875 to 0.43062
