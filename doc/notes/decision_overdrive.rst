Decision overdrive
==================

This note is written by benches/record.py after ``make decision_overdrive``. Edit the generator or rerun the target rather than editing the note.

The core bench of the drawn comparator, with its trim array at mid code, its bias mirror and its
SR latch, finds the trip and then times the first comparator output from the rising clock edge
at overdrives from 0.1 to 100 mV beyond it, each way, at every corner. Each figure is the slower
polarity at one overdrive. The row core_decision_time judges 1 mV alone.

Run
---

The command ``signoff sim -j 2 signoff/comparator.toml --at od_points=7 --at od_first=-2 core`` finished at 2026-12-26 10:18 UTC at commit 8227cc8, on the extracted (comparator, sky130_fd_sc_hd__inv_1, trim) and schematic netlists, and exited with status 0. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seed
     - overdrive_0_mv
     - decision_0_ns
     - overdrive_1_mv
     - decision_1_ns
     - overdrive_2_mv
     - decision_2_ns
     - overdrive_3_mv
     - decision_3_ns
     - overdrive_4_mv
     - decision_4_ns
     - overdrive_5_mv
     - decision_5_ns
     - overdrive_6_mv
     - decision_6_ns
   * - core
     - ff_hot_od_first_-2.0_od_points_7.0
     - no mismatch
     - 0.1
     - 1.73
     - 0.3162
     - 1.643
     - 1
     - 1.552
     - 3.162
     - 1.449
     - 10
     - 1.357
     - 31.62
     - 1.258
     - 100
     - 1.153
   * - core
     - ss_cold_od_first_-2.0_od_points_7.0
     - no mismatch
     - 0.1
     - 2.589
     - 0.3162
     - 2.488
     - 1
     - 2.389
     - 3.162
     - 2.278
     - 10
     - 2.147
     - 31.62
     - 1.982
     - 100
     - 1.82
   * - core
     - tt_od_first_-2.0_od_points_7.0
     - no mismatch
     - 0.1
     - 1.961
     - 0.3162
     - 1.873
     - 1
     - 1.774
     - 3.162
     - 1.673
     - 10
     - 1.568
     - 31.62
     - 1.454
     - 100
     - 1.327

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - core_decision_time
     - met: 2.58864 ns (at most 3.5) at ss_cold od_first=-2.0 od_points=7.0; 3 values from 1.7304 to 2.5886
