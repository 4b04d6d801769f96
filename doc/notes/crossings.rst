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

The command ``signoff sim -j 2 benches/crossings.toml column offset decision trim noise tail`` finished at 2026-12-25 20:07 UTC on the schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - code 62, code_error_lsb 0.03578
   * - column
     - fast_hot_low_level_0.5
     - no mismatch
     - code 62, code_error_lsb -0.4062
   * - column
     - slow_cold_high_level_0.5
     - no mismatch
     - code 63, code_error_lsb -0.0886
   * - column
     - slow_low_rc_level_0.5
     - no mismatch
     - code 63, code_error_lsb 0.5744
   * - decision
     - fast_high_rc
     - no mismatch
     - decision_ns 1.187
   * - decision
     - fast_hot_low
     - no mismatch
     - decision_ns 1.298
   * - decision
     - slow_cold_high
     - no mismatch
     - decision_ns 1.942
   * - decision
     - slow_low_rc
     - no mismatch
     - decision_ns 2.435
   * - noise
     - fast_high_rc
     - no mismatch
     - read_noise_mv 0.8206, comparator_noise_mv 0.7683
   * - noise
     - fast_hot_low
     - no mismatch
     - read_noise_mv 0.7947, comparator_noise_mv 0.7347
   * - noise
     - slow_cold_high
     - no mismatch
     - read_noise_mv 0.3791, comparator_noise_mv 0.2821
   * - noise
     - slow_low_rc
     - no mismatch
     - read_noise_mv 0.3725, comparator_noise_mv 0.2619
   * - offset
     - fast_high_rc
     - no mismatch
     - offset_mv 0.09688, code 32
   * - offset
     - fast_hot_low
     - no mismatch
     - offset_mv 0.09313, code 32
   * - offset
     - slow_cold_high
     - no mismatch
     - offset_mv 0.07535, code 32
   * - offset
     - slow_low_rc
     - no mismatch
     - offset_mv 0.09434, code 32
   * - tail
     - fast_high_rc
     - no mismatch
     - tail_change_pct 0.03343
   * - tail
     - fast_hot_low
     - no mismatch
     - tail_change_pct 0.05315
   * - tail
     - slow_cold_high
     - no mismatch
     - tail_change_pct 0.03371
   * - tail
     - slow_low_rc
     - no mismatch
     - tail_change_pct 0.03959
   * - trim
     - fast_high_rc
     - no mismatch
     - span_down_mv 39.84, span_up_mv 40.33, step0_mv 1.531, half_step_lsb 0.4976, gap_lsb 0, carry_worst_lsb -0.4115, margin_mv 202.9
   * - trim
     - fast_hot_low
     - no mismatch
     - span_down_mv 36.17, span_up_mv 36.09, step0_mv 1.362, half_step_lsb 0.5054, gap_lsb 0, carry_worst_lsb -0.3495, margin_mv 119.5
   * - trim
     - slow_cold_high
     - no mismatch
     - span_down_mv 31.82, span_up_mv 30.8, step0_mv 1.187, half_step_lsb 0.4938, gap_lsb 0, carry_worst_lsb -0.4198, margin_mv -65.48
   * - trim
     - slow_low_rc
     - no mismatch
     - span_down_mv 28.09, span_up_mv 26.47, step0_mv 1.033, half_step_lsb 0.4965, gap_lsb 0, carry_worst_lsb -0.4468, margin_mv -145.8

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - conversion
     - met on the schematic: 0.5744 LSB (at least -1, at most 1) at slow_low_rc level=0.5; 4 values from -0.40615 to 0.5744
   * - offset_after_trim
     - met on the schematic: 0.096883 mV (at most 1) at fast_high_rc; 4 values from 0.07535 to 0.096883
   * - decision_time
     - met on the schematic: 2.43529 ns (at most 3.5) at slow_low_rc; 4 values from 1.1866 to 2.4353
   * - trim_span_down
     - met on the schematic: 28.0884 mV (at least 24) at slow_low_rc; 4 values from 28.088 to 39.836
   * - trim_span_up
     - met on the schematic: 26.4697 mV (at least 24) at slow_low_rc; 4 values from 26.47 to 40.334
   * - trim_half_step
     - met on the schematic: 0.493827 LSB (at least 0.35, at most 0.65) at slow_cold_high; 4 values from 0.49383 to 0.50538
   * - trim_gap
     - met on the schematic: 0 LSB (at most 0.5) at slow_cold_high; 4 values from 0 to 0
   * - trim_carry_step
     - missed on the schematic: -0.446809 LSB (at least 0.5, at most 1.5) at slow_low_rc; 4 values from -0.44681 to -0.34946, 4 outside
   * - trim_margin
     - missed on the schematic: -145.753 mV (at least 0) at slow_low_rc; 4 values from -145.75 to 202.9, 2 outside
   * - read_noise
     - missed on the schematic: 0.820578 mV rms (at most 0.8) at fast_high_rc; 4 values from 0.37253 to 0.82058, 1 outside
   * - tail_change
     - met on the schematic: 0.0531462 % (at most 1) at fast_hot_low; 4 values from 0.033429 to 0.053146
