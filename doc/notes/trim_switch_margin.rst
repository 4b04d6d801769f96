Trim margins at the output split
================================

Each trim member reaches D1 or D2 through a switch, and it loads that node only while the
switch conducts and the member stays inverted. Both must hold until the outputs have split,
or the member's weight is set by the level at which it drops out.

Failure
-------

The trim bench times the output split 1 mV from each code's trip, reads the higher of D1 and D2
when OUTP and OUTN are 100 mV apart, and biases replica devices outside the cells at that level.
With the lone NMOS switches (gates at VDD18) and PMOS lvt members of the first landing, the
schematic runs without mismatch gave:

.. list-table::
   :header-rows: 1

   * - Trim bench, schematic, no mismatch
     - tt
     - ss_cold
     - ff_hot
   * - First-stage level at the split
     - 1433 mV
     - 1522 mV
     - 1344 mV
   * - Switch threshold with body effect (W=0.42)
     - 960 mV
     - 1065 mV
     - 857 mV
   * - Switch margin (VDD18 less level less threshold)
     - -593 mV
     - -877 mV
     - -311 mV
   * - Member inversion margin
     - -33 mV
     - -420 mV
     - 374 mV
   * - Bit-0 step
     - 1.18 mV
     - 0.89 mV
     - 1.62 mV
   * - Step from code 31 to 32
     - -1.99 steps
     - -1.45 steps
     - -2.10 steps

Every switch stops conducting well before the split, at a level set by its own threshold, so
the trim's weight follows corner, temperature and each switch's mismatch. This is why the span
is 26.3/25.0 mV at ss_cold and 46.1/48.8 mV at ff_hot. The step at the carry of bit 5 is
negative at every corner, because bit 5 (27 deltas) lies below the sum of bits 0 to 4 (30
deltas), so that code step reverses its sign.

Mismatch makes it worse. The same bench at tt on mismatch seeds 1 to 4 (schematic) read:

.. list-table::
   :header-rows: 1

   * - Trim bench, tt, schematic
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
   * - Bit-0 step
     - 0.57 mV
     - 1.77 mV
     - 1.46 mV
     - 0.88 mV
   * - Half step
     - 1.95 steps
     - 0.32 steps
     - 0.81 steps
     - 0.80 steps
   * - Steps 7 to 8, 15 to 16, 31 to 32
     - 5.96, 5.74, -0.64
     - 0.15, 0.23, -2.32
     - -0.09, -0.21, -2.63
     - -0.15, 0.77, -2.76
   * - Smallest margin
     - -612 mV
     - -642 mV
     - -577 mV
     - -555 mV

A delta of 0.04 um between members is small against what each switch's threshold does to the
level at which its member drops out, so neither the half step nor the carries keep their size.

Fix
---

The members became accumulation gates behind transmission gates (see the note on trim members
that stay connected). The same bench, with replicas of the gate's NMOS and PMOS and of a unit
member swept from VSS up to the split level, reads:

.. list-table::
   :header-rows: 1

   * - Trim bench, schematic, no mismatch
     - tt
     - ss_cold
     - ff_hot
   * - First-stage level at the split
     - 1374 mV
     - 1400 mV
     - 1320 mV
   * - Gate margin at the split (PMOS conducts)
     - 582 mV
     - 467 mV
     - 698 mV
   * - Worst gate margin over the swing
     - 22 mV at 866 mV
     - -145 mV at 854 mV
     - 201 mV at 871 mV
   * - Member knee (90% of its capacitance at the split)
     - 770 mV
     - 700 mV
     - 844 mV
   * - Span down and up
     - 32.6 and 32.2 mV
     - 25.8 and 24.3 mV
     - 36.9 and 37.1 mV
   * - Steps 7 to 8, 15 to 16, 31 to 32
     - -0.41, -0.38, -0.23
     - -0.33, -0.27, -0.05
     - -0.31, -0.29, -0.21

The members now stay connected at the split at every corner, and the span follows the lever
I/gm (ratio 1.43 from ss_cold to ff_hot). Two misses remain. At ss_cold the NMOS and PMOS
thresholds of a minimum gate, with body effect, add up to more than VDD18 (1.71 V), so around
0.85 V neither device conducts and each member lags D1 or D2 while they cross that band. The steps across the carries of bits 3 to 5 are below zero at every corner (down to
-0.41 bit-0 steps at tt, where one step is meant), because a swung member weighs less than the
eight bit-0 steps that the binary code asks for. The search can then end more than three
quarters of a step from the trip, which the row trim_carry_step reports.

Mismatch still moves the low bits. On mismatch seeds 1 to 3 at tt (trim bench, schematic) the
bit-0 step ranged from 0.13 to 1.27 mV, the half step from 0.27 to 5.1 bit-0 steps and the
carry steps from -3.0 to 7.5, while the worst gate margin over the swing stayed between 10.7 and
37.5 mV. Near 0.87 V, where that margin is smallest, how well each gate conducts follows its
own thresholds, most likely moving each member's share of its node by as much as the unit
length step (0.045 um) that sets bit 0.

The extracted comparator and trim move the steps further. The trim bench at tt without
mismatch, on Magic's extraction of both cells, read spans of 23.4 and 20.7 mV (below the 24 mV
rows), a bit-0 step of 0.53 mV, a half step of 1.36 bit-0 steps, a worst carry step of 3.86 and
a mid-code offset of -6.6 mV, with a worst gate margin of 25.7 mV.

Low-threshold gates
-------------------

The dead band at ss_cold stayed while the gates were standard devices. With estimates of the drawn
wiring added to the schematic (35 fF on each of D1 and D2), the trim bench at ss_cold read a worst
gate margin of -143 mV at 856 mV. Lvt NMOS halves alone raised it to -63 mV. With both halves lvt
(the PMOS at L=0.35, the shortest that the kit models) it read +107 mV, and the spans rose from
29.7 and 25.9 mV to 36.1 and 30.8 mV, because the gates' channel now conducts through the whole
decision. Over ten mismatch samples at ss_cold (that netlist, with units of 0.055 um and swung
members of L=0.87) the smallest margin was 88 mV.

On the extracted comparator and trim array the worst margin over the swing reads 112 mV at
ss_cold, 325 mV at tt and 567 mV at ff_hot without mismatch, and it stays above 70 mV over the
mismatch samples of every corner, with 70.9 mV at ss_cold sample 9 (trim bench, extracted, CI
run of commit 87b1cab). The row trim_margin is met there. The
half step, gap, carry and monotonic rows still follow the gates' mismatch, as before.

Rows
----

The own row trim_margin holds the smallest of these margins above zero, and trim_carry_step
holds the worst step across the carries of bits 3, 4 and 5 between 0.5 and 1.5 bit-0 steps.
Both, with trim_half_step and trim_gap, run on ten mismatch samples at every corner. A replica
draws its own mismatch, so over the samples it stands for one switch or member of its kind.
