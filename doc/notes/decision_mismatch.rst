Decision mismatch
=================

This note is written by benches/record.py after ``make decision_mismatch``. Edit the generator or rerun the target rather than editing the note.

The decision bench is run on mismatch samples at ss_cold, where the decision is slowest. Every
device draws its mismatch, among them the bias diode that sets the tail current, so the spread
of the decision time between samples shows how much of the 3.5 ns budget mismatch takes. The
tail margin and the trip memory that the bench prints are listed beside it.

Run
---

The command ``signoff sim -j 2 benches/decision_mismatch.toml decision`` finished at 2026-12-25 18:09 UTC on the schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - 2.606
     - 2.537
     - 2.606
     - 114.3
     - 0
   * - decision
     - ss_cold_sample_10
     - 10
     - 2.617
     - 2.509
     - 2.617
     - 107.4
     - 0.02929
   * - decision
     - ss_cold_sample_2
     - 2
     - 2.41
     - 2.335
     - 2.41
     - 96.77
     - 0.02929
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
     - 2.621
     - 2.513
     - 2.621
     - 113.1
     - 0.04394
   * - decision
     - ss_cold_sample_5
     - 5
     - 2.338
     - 2.287
     - 2.338
     - 75.11
     - 0.0586
   * - decision
     - ss_cold_sample_6
     - 6
     - 2.31
     - 2.197
     - 2.31
     - 80.54
     - 0.02929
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
     - 2.44
     - 2.345
     - 2.44
     - 91.41
     - 0.01465
   * - decision
     - ss_cold_sample_9
     - 9
     - 2.234
     - 2.169
     - 2.234
     - 69.87
     - 0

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
     - 2.447
     - 0.1523
     - 2.234
     - 2.621

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - decision_time_mismatch
     - not measured: 2 of 10 runs gave no value: at ss_cold sample 3, ngspice: exit code 1; see build/decision_mismatch/spec/decision/ss_cold_sample_3/run.log


These runs printed no value for some figures, so they failed: decision ss_cold_sample_3, decision ss_cold_sample_7.
