Decision mismatch
=================

This note is written by benches/record.py after ``make decision_mismatch``. Edit the generator or rerun the target rather than editing the note.

The decision bench is run on mismatch samples at ss_cold, where the decision is slowest. Every
device draws its mismatch, among them the bias diode that sets the tail current, so the spread
of the decision time between samples shows how much of the 3.5 ns budget mismatch takes. The
tail margin and the trip memory that the bench prints are listed beside it.

Run
---

The command ``signoff sim -j 8 benches/decision_mismatch.toml decision`` finished at 2026-12-26 05:02 UTC at commit 83a10fe, on the extracted (comparator, trim) and schematic netlists, and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - 2.974
     - 2.887
     - 2.974
     - 15.91
     - 0.4844
   * - decision
     - ss_cold_sample_10
     - 10
     - 2.93
     - 2.833
     - 2.93
     - 6.852
     - 0.4531
   * - decision
     - ss_cold_sample_2
     - 2
     - 2.818
     - 2.814
     - 2.818
     - -4.927
     - 0.5938
   * - decision
     - ss_cold_sample_3
     - 3
     - 2.738
     - 2.706
     - 2.738
     - -8.763
     - 0.6406
   * - decision
     - ss_cold_sample_4
     - 4
     - 2.815
     - 2.668
     - 2.815
     - -0.7026
     - 0.6406
   * - decision
     - ss_cold_sample_5
     - 5
     - no value
     - no value
     - no value
     - no value
     - no value
   * - decision
     - ss_cold_sample_6
     - 6
     - 2.739
     - 2.644
     - 2.739
     - -15.63
     - 0.9375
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
     - 2.831
     - 2.758
     - 2.831
     - -5.973
     - 0.5938
   * - decision
     - ss_cold_sample_9
     - 9
     - 2.775
     - 2.633
     - 2.775
     - -5.527
     - 0.3281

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
     - 2.827
     - 0.08514
     - 2.738
     - 2.974

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - decision_time_mismatch
     - not measured: 2 of 10 runs gave no value: at ss_cold sample 5, ngspice: exit code 1; see build/decision_mismatch/spec/decision/ss_cold_sample_5/run.log


These runs printed no value for some figures, so they failed: decision ss_cold_sample_5, decision ss_cold_sample_7.
