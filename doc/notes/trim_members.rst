Trim members that stay connected
================================

Each trim bit moves capacitance between D1 and D2, and the step is set by how much charge the
moved capacitance takes while the first stage rises to the level where the outputs split. That
level is high: the trim bench read it at 1.39 V at ss_cold and 1.32 V at ff_hot (schematic, no
mismatch).

Failure
-------

The first array used lvt PMOS members in inversion (well on VDD18) behind lone NMOS switches
with their gates on VDD18. An AC capacitance sweep of one such member (W=1, L=1) fell
from 7.0 fF at 0.8 V to 4.5 fF at 1.0 V and 2.2 fF at 1.2 V at ss_cold, and the NMOS switches
stopped conducting near 0.9 V at ss_cold and 1.1 V at tt. Both edges lie inside the decision
window and move with corner and with each device's threshold, which gave the spread of spans and
the reversed step of the design review's findings L1 and L2.

Fix
---

Every member is now a pfet_01v8 gate over an n-well tied to VSS. It sits in accumulation,
and its capacitance reaches 87 % of its value at 1.2 V by 0.6 V and grows by less than 9 % from
0.8 to 1.6 V at every corner. Its only edge, the onset of accumulation below 0.5 V, is passed
early in every decision. Each member reaches D1 or D2 through a transmission gate of minimum
devices, so it stays connected over the whole swing.

The steps of bits 0 to 2 and of the half step are differences in gate length between two members
of the same width. Inside one model bin (L from 0.5 to 1 um) the charge of such a difference is
proportional to the length step at every voltage, which a width step across bin edges was not
(bit 1 came out at 1.64 bit-0 steps at ss_cold). Bits 3 to 5 swing whole members, one, two and
four alike, because a length step large enough for them needs several bins. Each swung member
has an empty partner node behind the opposite gates, so that the gates' own channel charge does
not move with the code.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Array
     - Result (trim or decision bench, schematic, no mismatch)
   * - Pairs stepped in width, L=1, widths across four bins
     - bit 1 at 1.64 and bit 3 at 9.7 bit-0 steps at ss_cold, gap 1.9 LSB
   * - Every bit from length-stepped pairs at L 1 to 2, twelve pairs
     - steps binary within 3 %, but decision time 3.83 ns at ss_cold
   * - Swung members with two gates each
     - bit 3 at 19 bit-0 steps at ss_cold, mostly the moved gate charge
   * - Swung members with empty partners, pairs at L 1 to 1.4
     - bit 3 at 9.2 bit-0 steps at ss_cold and 8.1 at tt, gap 1.1 LSB
   * - Swung members of L=0.6 with empty partners, pairs at L 0.5 to 0.86
     - bit 3 at 7.6 bit-0 steps at ss_cold and 6.3 at ff_hot, gap 0.05 LSB, but an up span of
       only 24.2 mV at ss_cold once the pair sources were kept biased in reset
   * - Swung members of L=0.655 with empty partners, pairs at L 0.5 to 0.9 (adopted)
     - bit 3 at 7.5 bit-0 steps at ss_cold and 6.3 at ff_hot, gap 0.05 LSB

The adopted array gives a bit-0 step of 0.97 mV at ss_cold and 1.61 mV at ff_hot, spans of 28.1
and 26.3 mV at ss_cold and 40.1 and 40.7 mV at ff_hot, and a half step of 0.51 and 0.50 LSB
(trim bench, schematic, no mismatch). At ff_hot rounding alone can leave 0.81 mV.

Still open: steps under mismatch
--------------------------------

The members stay connected, but the steps of the low bits still move with mismatch. A copy of
the trim bench with mismatch on (tt, seed 1 of that deck, schematic, units of 0.045 um) read a
bit-0 step of 2.37 mV against 1.25 mV without mismatch, and bit 1 at 2.15 mV, below bit 0. With one bit-0 pair frozen
at a time, each pair alone moved the trip by 1.11 and 1.27 mV, against 0.62 mV each without
mismatch, while the half-step pair moved it by 0.64 mV as designed.

The members themselves barely contribute: a threshold shift of 11 mV, one sigma for a member,
moves its charge up to 1.3 V by 0.017 fC against 0.21 fC for one unit. The transmission gates
are the likely cause. A minimum gate has about 0.5 fF of channel, its NMOS stops conducting and
its PMOS starts within the decision window, and the same deck drew thresholds up to 0.10 V on
the minimum NMOS gates. A bit that changes state hands D1 and D2 from one gate to another, so
the difference of two gates' thresholds times their channel capacitance lands on the step.
Gates three times wider shrank every step with the larger load and left bit 1 at 1.39 bit-0
steps, so width alone does not cure it.

The offset bench over ten seeds (schematic, the array before its last resizing, with units of
0.045 um and swung members of L=0.6) left offsets from -1.37 to +1.01 mV at tt and from -1.29
to +1.57 mV at ss_cold after the search, so offset_after_trim is not met there. With the
adopted sizes the offset bench (ten seeds, schematic) left offsets from -0.97 to +1.21 mV at
tt, one seed outside the row, and from -0.62 to +0.87 mV at ff_hot.
