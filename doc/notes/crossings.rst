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

The command ``signoff sim -j 2 benches/crossings.toml column offset decision trim noise tail`` finished at 2026-12-25 18:31 UTC on the schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - code 62, code_error_lsb 0.03433
   * - column
     - fast_hot_low_level_0.5
     - no mismatch
     - code 62, code_error_lsb -0.4071
   * - column
     - slow_cold_high_level_0.5
     - no mismatch
     - code 63, code_error_lsb -0.08887
   * - column
     - slow_low_rc_level_0.5
     - no mismatch
     - code 63, code_error_lsb 0.5751
   * - decision
     - fast_high_rc
     - no mismatch
     - decision_ns 1.186
   * - decision
     - fast_hot_low
     - no mismatch
     - decision_ns 1.292
   * - decision
     - slow_cold_high
     - no mismatch
     - decision_ns 1.926
   * - decision
     - slow_low_rc
     - no mismatch
     - decision_ns 2.414
   * - noise
     - fast_high_rc
     - no mismatch
     - read_noise_mv 0.8203, comparator_noise_mv 0.768
   * - noise
     - fast_hot_low
     - no mismatch
     - read_noise_mv 0.7947, comparator_noise_mv 0.7346
   * - noise
     - slow_cold_high
     - no mismatch
     - read_noise_mv 0.3799, comparator_noise_mv 0.2831
   * - noise
     - slow_low_rc
     - no mismatch
     - read_noise_mv 0.3734, comparator_noise_mv 0.2632
   * - offset
     - fast_high_rc
     - no mismatch
     - offset_mv 0.09678, code 32
   * - offset
     - fast_hot_low
     - no mismatch
     - offset_mv 0.2883, code 32
   * - offset
     - slow_cold_high
     - no mismatch
     - offset_mv 0.2721, code 32
   * - offset
     - slow_low_rc
     - no mismatch
     - offset_mv 0.09443, code 32
   * - tail
     - fast_high_rc
     - no mismatch
     - tail_change_pct 0.0428
   * - tail
     - fast_hot_low
     - no mismatch
     - tail_change_pct 0.023
   * - tail
     - slow_cold_high
     - no mismatch
     - tail_change_pct 0.02412
   * - tail
     - slow_low_rc
     - no mismatch
     - tail_change_pct 0.1139
   * - trim
     - fast_high_rc
     - no mismatch
     - span_down_mv 36.73, span_up_mv 37.02, step0_mv 1.384, half_step_lsb 0.5026, gap_lsb 0, carry_worst_lsb -0.3122, margin_mv 201.9
   * - trim
     - fast_hot_low
     - no mismatch
     - span_down_mv 33.33, span_up_mv 33.16, step0_mv 1.245, half_step_lsb 0.4941, gap_lsb 0, carry_worst_lsb -0.2353, margin_mv 119.1
   * - trim
     - slow_cold_high
     - no mismatch
     - span_down_mv 29.3, span_up_mv 28.33, step0_mv 1.077, half_step_lsb 0.4966, gap_lsb 0, carry_worst_lsb -0.3061, margin_mv -65.5
   * - trim
     - slow_low_rc
     - no mismatch
     - span_down_mv 25.82, span_up_mv 24.35, step0_mv 0.9375, half_step_lsb 0.5, gap_lsb 0, carry_worst_lsb -0.3281, margin_mv -145.4

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - conversion
     - met on the schematic: 0.575138 LSB (at least -1, at most 1) at slow_low_rc level=0.5; 4 values from -0.40711 to 0.57514
   * - offset_after_trim
     - met on the schematic: 0.288308 mV (at most 1) at fast_hot_low; 4 values from 0.094434 to 0.28831
   * - decision_time
     - met on the schematic: 2.41432 ns (at most 3.5) at slow_low_rc; 4 values from 1.1858 to 2.4143
   * - trim_span_down
     - met on the schematic: 25.8179 mV (at least 24) at slow_low_rc; 4 values from 25.818 to 36.731
   * - trim_span_up
     - met on the schematic: 24.3457 mV (at least 24) at slow_low_rc; 4 values from 24.346 to 37.024
   * - trim_half_step
     - met on the schematic: 0.494118 LSB (at least 0.35, at most 0.65) at fast_hot_low; 4 values from 0.49412 to 0.50265
   * - trim_gap
     - met on the schematic: 0 LSB (at most 0.5) at slow_cold_high; 4 values from 0 to 0
   * - trim_carry_step
     - missed on the schematic: -0.328125 LSB (at least 0.5, at most 1.5) at slow_low_rc; 4 values from -0.32812 to -0.23529, 4 outside
   * - trim_margin
     - missed on the schematic: -145.413 mV (at least 0) at slow_low_rc; 4 values from -145.41 to 201.91, 2 outside
   * - read_noise
     - missed on the schematic: 0.820304 mV rms (at most 0.8) at fast_high_rc; 4 values from 0.37339 to 0.8203, 1 outside
   * - tail_change
     - met on the schematic: 0.113885 % (at most 1) at slow_low_rc; 4 values from 0.023003 to 0.11389
