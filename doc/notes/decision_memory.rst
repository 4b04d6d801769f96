Memory of the last decisions
============================

The trim search makes six decisions that alternate, while a conversion reaches its trip point
after a run of low decisions one ramp step or more away. The comparator must therefore trip at
the same input whatever it decided before. The decision bench first finds the trip point, and then
bisects it once after six decisions 10 mV above that point (low decisions) and once after six
10 mV below it (high decisions). It prints the absolute difference as ``trip_memory_mv`` (row
decision_memory, at most 0.2 mV at every corner).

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

Priors that follow the trip
---------------------------

The bench first took its priors at VCM plus and minus 10 mV. A mismatch sample whose trip lies
beyond one of them gets no history of six decisions one way, and its timed edge has no switch
to time. Samples 3 and 7 of the decision_mismatch record stopped so (decision bench, ss_cold,
seeds 3 and 7, schematic), sample 3 with its trip after six low decisions at 11.86 mV. The
extracted comparator and trim array also move the trip from VCM with no mismatch, to 3.4 and
4.3 mV after the two histories at ss_cold and 4.6 mV at tt (decision bench, no mismatch,
comparator and trim array extracted).

The bench now bisects the trip in seven steps down to 1 mV, over VCM plus and minus 64 mV, with
six priors 10 mV above each level it tries. It puts the priors of both histories 10 mV either
side of that point, and bisects each history's trip within 2 mV of it in steps of 16 uV. Every
prior therefore lies at least two ramp steps from the trip, on its own side. A bisection that
ends at the edge of its window, or a prior that does not decide its own way, stops the run
with an error, so a row never reads a stale figure.

The fine search runs at reltol=1e-5. At the configuration's 1e-4 the trip after six low
decisions depended on the bisection's grid by 0.1 mV. With the same priors, twelve steps over
VCM plus and minus 30 mV gave -0.300 mV and eight steps over 4 mV gave -0.398 mV, and at 1e-5
they gave -0.374 and -0.367 mV (decision bench, ss_cold, schematic, no mismatch, W=20 tail
switches).

The table compares the bench with fixed priors at VCM plus and minus 10 mV and the 1e-4
tolerance against the bench with priors that follow the trip (decision bench, schematic, no
mismatch, one netlist for both, with W=10 tail switches). With fixed priors and reltol=1e-5 the
memory at ss_cold is 0.264 mV, so its fall to 0.266 mV comes from the tolerance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Memory, fixed priors (mV)
     - Memory, priors at the trip (mV)
     - Decision time, fixed priors (ns)
     - Decision time, priors at the trip (ns)
   * - tt
     - 0
     - 0
     - 1.40
     - 1.42
   * - ss_cold
     - 0.557
     - 0.266
     - 2.16
     - 2.20
   * - ff_hot
     - 0.044
     - 0.063
     - 1.08
     - 1.13

With the comparator and trim array extracted (no mismatch, other blocks schematic) the bench
reads a memory of 0.016 mV at tt, 0.94 mV at ss_cold and 0.016 mV at ff_hot, and a decision time
of 2.09, 3.27 and 1.63 ns. The bench with fixed priors read 0.044, 0.615 and 0.308 mV there at
1e-4, with the two trips at ss_cold in reverse order. At ss_cold it read 0.908 mV and 3.27 ns at
1e-5, and the bench with priors at the trip read 0.953 mV and 3.28 ns at 1e-6. The memory of
0.94 mV at ss_cold is the design's own, and its cause has not been traced yet.

Every mismatch sample now gives its figures. The ten samples of the decision_mismatch record
(seeds 1 to 10) had trips from -4.1 to 9.6 mV and a memory from 0.17 to 0.64 mV, and the draws
of seeds 30001 to 30010 and 70001 to 70010 had trips from -12.4 to 11.8 mV (decision bench,
ss_cold, schematic, the two draws before the trim gates became lvt). A schematic run
at ss_cold takes 90 s where it took 61 s, most of it for the tighter tolerance.

On the final drawn core (bias branch at 5 uA, tail mirror at L=0.7, minimum keepers) the bench
reads a memory of 0.75 mV at ss_cold and 0 at ff_hot, with a decision time of 2.85 and 1.78 ns
(decision bench, no mismatch, comparator and trim array extracted). Keepers of 2 uA and of
minimum size gave 0.94 and 0.95 mV on the drawn core before the mirror change, and output reset
and MA, MB devices of W=2 gave 0.42 against 0.44 mV with estimates of the drawn wiring on the
schematic, so neither the pair sources' level nor the reset of D1 and D2 carries this memory.
With all of the comparator's wiring taken out of its extraction the memory fell to 0.52 mV, and
with only the couplings from D1, D2 and the outputs onto the held nodes taken out it stayed at
0.91 mV, so part of it comes with the drawn wiring and part with the circuit.
