Decision mismatch
=================

This note is written by benches/record.py after ``make decision_mismatch``. Edit the generator or rerun the target rather than editing the note.

The decision bench is run on mismatch samples at ss_cold, where the decision is slowest. Every
device draws its mismatch, among them the bias diode that sets the tail current, so the spread
of the decision time between samples shows how much of the 3.5 ns budget mismatch takes. The
tail margin and the trip memory that the bench prints are listed beside it.

Run
---

The command ``signoff sim -j 1 benches/decision_mismatch.toml decision`` finished at 2026-12-25 19:43 UTC on the schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seed
     - decision_ns
     - decision_rise_ns
     - decision_fall_ns
     - tail_margin_mv
     - trip_memory_mv
   * - decision
     - ss_cold_sample_1
     - 1
     - 2.635
     - 2.557
     - 2.635
     - 114.7
     - 0
   * - decision
     - ss_cold_sample_10
     - 10
     - 2.625
     - 2.555
     - 2.625
     - 107.7
     - 0.01465
   * - decision
     - ss_cold_sample_2
     - 2
     - 2.443
     - 2.356
     - 2.443
     - 97.18
     - 0.08789
   * - decision
     - ss_cold_sample_3
     - 3
     - no value
     - no value
     - no value
     - no value
     - no value
   * - decision
     - ss_cold_sample_4
     - 4
     - 2.66
     - 2.561
     - 2.66
     - 113.4
     - 0
   * - decision
     - ss_cold_sample_5
     - 5
     - 2.35
     - 2.268
     - 2.35
     - 75.61
     - 0.1611
   * - decision
     - ss_cold_sample_6
     - 6
     - 2.307
     - 2.231
     - 2.307
     - 80.88
     - 0.1025
   * - decision
     - ss_cold_sample_7
     - 7
     - no value
     - no value
     - no value
     - no value
     - no value
   * - decision
     - ss_cold_sample_8
     - 8
     - 2.452
     - 2.357
     - 2.452
     - 91.76
     - 0.01465
   * - decision
     - ss_cold_sample_9
     - 9
     - 2.242
     - 2.176
     - 2.242
     - 70.31
     - 0.04394

Spread over the samples
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Mean decision_ns
     - Sigma
     - Least
     - Greatest
   * - ss_cold
     - 8
     - 2.464
     - 0.1608
     - 2.242
     - 2.66

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - decision_time_mismatch
     - not measured: 2 of 10 runs gave no value: at ss_cold sample 3, ngspice: exit code 1; see build/decision_mismatch/spec/decision/ss_cold_sample_3/run.log


These runs printed no value for some figures, so they failed: decision ss_cold_sample_3, decision ss_cold_sample_7.
