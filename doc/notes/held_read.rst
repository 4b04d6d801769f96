Where the column bench reads the held level
==========================================

The row codes compares each conversion's code with the held input differential INN - INP over
the ramp step. The column bench read that differential 3 ns before the first ramp edge, which
lies 2 ns into the reset that follows the last dummy evaluation. Each evaluation lifts the
floating held nodes by tens of millivolts through the input quads' gate capacitance (INP by
94 mV and INN by 41 mV at 90 % of full scale, ss_cold, extracted), and they settle back during
the reset. At the old read point the difference was still 2.1 mV (0.53 LSB) from the level
that it settles to before the edge, so the bench charged that part of the kick's decay to the
code. The offset bench, which finds the trim's residual offset, reads its pins 0.2 ns before each
tested edge, so the two benches did not judge the comparator against the same input.

Cause and fix
-------------

The read point sat inside the held nodes' recovery, which the drawn core lengthened: its pair
sources carry about 70 fF of wiring and well capacitance, recharged in reset by keepers of
about 1 uA. The bench now reads the held pins 0.2 ns before the first ramp edge, where the first
ramp step compares them, as the offset bench does. A unit test (``tests/test_column_measure.py``)
holds a synthetic row whose INP is still recovering 3 ns before that edge and checks that the
settled level is the one read.

The waveforms of the CI run of commit 87b1cab (comparator and trim array extracted, other blocks
schematic, no mismatch) were read again at three points; code error in LSB:

.. list-table::
   :header-rows: 1

   * - Corner, level
     - 3 ns before the edge (old)
     - 0.2 ns before the edge (now)
     - Before the dummy cycles start
   * - tt, 10 / 50 / 90 %
     - -0.21 / 0.51 / 0.94
     - -0.24 / 0.12 / 0.15
     - -0.27 / -0.19 / -0.34
   * - ss_cold, 10 / 50 / 90 %
     - 0.43 / 0.64 / 1.36
     - 0.41 / 0.40 / 0.84
     - 0.40 / 0.04 / 0.25
   * - ff_hot, 10 / 50 / 90 %
     - -0.18 / 0.49 / 1.31
     - -0.29 / -0.10 / 0.14
     - -0.35 / -0.41 / -0.31

With the latch tile of commit d3b4305 the column bench at ss_cold reads 0.43, 0.68 and 1.43 LSB
at the old point and 0.41, 0.43 and 0.89 LSB at the new one (per-bench run, extracted). The last
column, read while the comparator is still idle, shows that starting the clock moves the held
differential by up to 2.3 mV (ss_cold, 90 %): the kicks do not return the held nodes exactly to
their idle levels. At the new read point that shift belongs to the held level rather than to the
code error; read at the idle level, the code error stays within 0.41 LSB at every corner and
level of that run, so the row holds with either reading.

What is left at 90 % at ss_cold is the held nodes' slow drift during the ramp: from the first
step to the trip (step 112) INP falls by 2.8 mV and INN by 1.0 mV, most of it over the last 20
steps, where RAMPP comes close to INP and pair A's current moves from the INP units to the RAMPP
units, so their share of the gate charge moves too. A run of that deck at reltol=1e-5 gave the
same levels within 0.1 mV, so this is the circuit and not the solver.
