Memory of the last decisions
============================

The trim search makes six decisions that alternate, while a conversion reaches its trip point
after a run of low decisions one ramp step or more away. The comparator must therefore trip at
the same input whatever it decided before. The decision bench bisects the trip point once after
six decisions 10 mV low and once after six 10 mV high, and prints the absolute difference as
``trip_memory_mv`` (row decision_memory, at most 0.2 mV at every corner).

Failure
-------

At commit a1a3d98 the two trip points lay 0.59 mV apart at tt, 1.30 mV at ss_cold and 0.97 mV
at ff_hot (decision bench, schematic, no mismatch). Held-code sweeps of the offset bench, whose
priors lie within 5 mV of the trip, differed by less, so the search and the sweep saw different
trip points.

Causes and fixes
----------------

Every node of the macro was printed 50 ps before the timed clock edge in both histories, at
one input level near the trip. Four causes were found and removed in turn. The table gives the
memory after each step (decision bench, schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Step
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - At a1a3d98
     - 0.59
     - 1.30
     - 0.97
   * - RAMPP at VCM while the held nodes are sampled
     - 0.12
     - 1.30
     - 0.51
   * - Ramp NMOS switches and dummies W=16
     - 0.16
     - 0.82
     -
   * - Outputs buffered before a NAND latch
     - 0.015
     - 0.29
     - 0.03
   * - New trim array (see its netlist)
     - 0.015
     - 0.38
     -
   * - 2 uA keeps each pair source biased in reset
     - 0.029
     - 0.044
     - 0.029

The causes were these:

* The bench held RAMPP at the prior level from time zero, so the pair-A source rested 8.6 mV
  lower after high priors when AZ opened (0.719 V against 0.727 V at tt). The held INP follows
  that source through the input gate capacitance by about 4.5 %, and carried 0.41 mV of the
  history. In a row RAMPP sits at VCM while AZ and TM sample, and the bench now does the same.
* At ss_cold the W=8 ramp switch settled the 10.6 mV step from the prior level with a time
  constant of about 1.2 ns, and the held ramp still lay 0.36 mV short after high priors. W=16
  switches and dummies leave 0.04 mV. In a row every step is the same 3.9 mV, so the lag is a
  fixed ramp offset and not a memory.
* The NOR inputs of the old SR latch loaded OUTP and OUTN with a Miller capacitance that
  depended on the stored state. One inverter on each output now gives a load that does not.
* With its tail switch open, each pair source discharged through the input devices for the
  whole 5 ns reset and never settled, so its level followed how the last evaluation ended (3.8
  mV between the histories on source_b at ss_cold) and moved the held INN by 0.15 mV. A mirror
  device of 2 uA from TBIAS now keeps each source at a set level in reset.

The W=16 ramp switches were then returned to W=8, because they moved the 90 % code at ff_hot to
-1.77 LSB (see the note on the ramp switch). With W=8 the memory is 0.06 mV at tt, 0.32 mV at
ss_cold and 0.03 mV at ff_hot (decision bench, schematic, no mismatch), so the row
decision_memory is missed at ss_cold. Note that in a row every ramp step is the same 3.9 mV, so
the settling lag that the bench's 10.6 mV prior step shows is a fixed ramp offset there.

Before that change the decision bench gave a decision time of 1.54 ns at tt, 2.40 ns at
ss_cold and 1.20 ns at ff_hot, and a tail saturation margin of 92 mV at ss_cold, read from
replica tails outside the macro.

Attempt not kept
----------------

Output reset and MA, MB devices of W=2 reset D1 and D2 faster, but raised the memory at ss_cold
from 0.25 to 0.38 mV and the decision time by 0.05 ns (decision bench, ss_cold, schematic), and
were returned to W=1.
