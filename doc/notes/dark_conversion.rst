Dark conversion
===============

This note is written by benches/record.py after ``make dark_conversion``. Edit the generator or rerun the target rather than editing the note.

Two conversions are made at every corner with no photocurrent. In the first, the row is
converted in test mode: SHR and SHS stay open, TM closes with AZ and opens when SHR would, so
both column-side plates hold VCM and the held input is zero. It must read code 0 after the
comparator has rested until the dummy cycles before step 0. The second is a dark pixel
converted as usual, whose held level is the pedestal that the pixel and the CDS leave between
the two samples. See the note on the dark pedestal for its cause and what you must do about it.

Run
---

The command ``signoff sim -j 8 benches/dark_conversion.toml column`` finished at 2026-12-26 05:04 UTC at commit 83a10fe, on the extracted (comparator, trim) and schematic netlists, and exited with status 0. Each run is named by its bench, its folder (corner, sweep values and sample) and its mismatch seed.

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
     - ff_hot_level_0.0_zero_input_0
     - no mismatch
     - 13
     - 49.32
     - 60.19
     - 0.3736
     - 31
   * - column
     - ff_hot_level_0.0_zero_input_1
     - no mismatch
     - 0
     - 0.1031
     - 69.66
     - -0.0264
     - 31
   * - column
     - ss_cold_level_0.0_zero_input_0
     - no mismatch
     - 6
     - 23.1
     - 28.22
     - 0.08681
     - 31
   * - column
     - ss_cold_level_0.0_zero_input_1
     - no mismatch
     - 0
     - 0.2684
     - 37.47
     - -0.0687
     - 31
   * - column
     - tt_level_0.0_zero_input_0
     - no mismatch
     - 8
     - 29.42
     - 35.86
     - 0.4682
     - 31
   * - column
     - tt_level_0.0_zero_input_1
     - no mismatch
     - 0
     - 0.1686
     - 45.88
     - -0.04317
     - 31

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Outcome
   * - zero_input_code
     - met on the schematic: 0 codes (at least 0, at most 0) at tt level=0.0 zero_input=1; 3 values from 0 to 0
   * - dark_pixel_code
     - missed on the schematic: 13 codes (at most 0) at ff_hot level=0.0 zero_input=0; 3 values from 6 to 13, 3 outside
