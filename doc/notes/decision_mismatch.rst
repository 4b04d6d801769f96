Decision mismatch
=================

This note is written by benches/record.py after ``make decision_mismatch``. Edit the generator or rerun the target rather than editing the note.

The decision bench is run on mismatch samples at ss_cold, where the decision is slowest. Every
device draws its mismatch, among them the bias diode that sets the tail current, so the spread
of the decision time between samples shows how much of the 3.5 ns budget mismatch takes. The
tail margin and the trip memory that the bench prints are listed beside it.

Run
---

The command ``signoff sim -j 4 benches/decision_mismatch.toml decision`` finished at 2026-12-26 02:01 UTC on the extracted (comparator, trim) and schematic netlists and exited with status 1, as it does when a row is missed. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - 2.891
     - 2.839
     - 2.891
     - 4.752
     - 1.25
   * - decision
     - ss_cold_sample_10
     - 10
     - 2.884
     - 2.811
     - 2.884
     - -6.515
     - 0.875
   * - decision
     - ss_cold_sample_2
     - 2
     - 2.702
     - 2.702
     - 2.684
     - -17.06
     - 1.469
   * - decision
     - ss_cold_sample_3
     - 3
     - 2.735
     - 2.671
     - 2.735
     - -11.99
     - 1.344
   * - decision
     - ss_cold_sample_4
     - 4
     - 2.689
     - 2.568
     - 2.689
     - -21.31
     - 1.281
   * - decision
     - ss_cold_sample_5
     - 5
     - 2.802
     - 2.736
     - 2.802
     - 0.163
     - 0.9375
   * - decision
     - ss_cold_sample_6
     - 6
     - 2.797
     - 2.728
     - 2.797
     - -5.745
     - 0.7188
   * - decision
     - ss_cold_sample_7
     - 7
     - 2.751
     - 2.63
     - 2.751
     - -10.59
     - 0.3125
   * - decision
     - ss_cold_sample_8
     - 8
     - 2.824
     - 2.745
     - 2.824
     - 1.147
     - 1.047
   * - decision
     - ss_cold_sample_9
     - 9
     - no value
     - no value
     - no value
     - no value
     - no value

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
     - 9
     - 2.786
     - 0.07325
     - 2.689
     - 2.891

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - decision_time_mismatch
     - not measured: 1 of 10 runs gave no value: at ss_cold sample 9, ngspice: exit code 1; see build/decision_mismatch/spec/decision/ss_cold_sample_9/run.log


These runs printed no value for some figures, so they failed: decision ss_cold_sample_9.
