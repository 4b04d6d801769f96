Decisions before the offset bench's trip
========================================

A conversion reaches its trip after low decisions one ramp step (0.5 V / 128, 3.9 mV) or more
away from it, and the comparator's trip point moves with how hard its last decisions were (see
the note on the memory of the last decision). The offset bench must therefore take its trip
after decisions that lie as far away.

Failure
-------

The offset bench used to approach its trip in 0.1 mV steps, one per clock, so every decision
before the trip was itself within a few tenths of a millivolt of it. Its trip was not the one
that a conversion sees, and the search, which also ends on near-trip decisions, was judged
against a sweep that shared its history instead of the conversion's.

Fix
---

Each level under test now follows a prior decision one ramp step above it, which decides low as
the step before a trip does in a conversion, and only the tested decisions are read. The tested
levels fall in 0.2 mV steps over the same window of 5 mV either side of VCM, so the sweep takes
102 clocks in place of 101 and the trip is read to within 0.1 mV. The measurement fails if a
prior up to the trip decided high. The run now ends 8 ns after the sweep's first high decision,
because the levels below the trip add nothing (the note "Run time of the sign-off benches").

On the schematic at tt, the old sweep and the new one agree within 0.1 mV:

.. list-table::
   :header-rows: 1

   * - Run (offset bench, tt, schematic)
     - Code
     - Offset, 0.1 mV sweep
     - Offset, with priors
   * - seed 1
     - 27
     - -2.152 mV
     - -2.102 mV
   * - seed 2
     - 37
     - 0.044 mV
     - -0.003 mV

Dummy cycles
------------

The held pair floats on its capacitors, and its common mode rises on the first evaluations
after a rest. Three dummy clock cycles now run before the search and three before the sweep in
the offset, tail and column benches, and the offset and column benches print the held common
mode just before the last search decision and just before the first step. In the offset bench
at tt (seeds 1 and 2, schematic) it reads 911.4 and 911.6 mV before the last search decision and
911.5 and 911.7 mV before the first sweep step, so the search and the sweep decide at the same
common mode within 0.2 mV. With the later comparator and trim (offset bench, tt, seeds 1 to 4,
schematic) both read between 898.4 and 898.6 mV.
