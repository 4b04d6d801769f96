Design review
=============

The plan of the column was read against the specification before any circuit was drawn, and again
after the first blocks were sized. Each finding below was worked by hand through a concrete case.
The table gives the case, its severity, the change to the design and the test or run that now
covers it. A run that does not exist yet is named as pending, and the same item stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A ramp that starts half an LSB above VCM makes DOUT rise one step late. The 10 % level
       (12.8 LSB) read 14 at typical, 1.2 LSB off.
     - high
     - Step k puts RAMPP at VCM - (k + 1/2) LSB. The code is the first step whose latched decision
       is high, and a conversion with no high step fails.
     - Rows codes, conversion and conversion_typical (column bench). The dark conversion make
       target is pending.
   * - DR2
     - With switch tails, the source of pair A steps about 0.45 V further at 90 % than in test mode
       and kicks the floating INP by 8 to 15 LSB.
     - high
     - Current-source tails mirrored from IBIAS and switched by a limited-swing clock, so the
       source step does not depend on the gate level.
     - Row codes at level 0.9, every corner (column bench).
   * - DR3
     - With switch tails, pair A carries two to three times the current of pair B at 90 %, so pair
       B's mismatch is reweighted and a trim found at VCM leaves 0.3 to 0.54 LSB rms.
     - high
     - Fixed tail currents. The tails must stay saturated at ss_cold with their gates at 0.9 V.
     - The decision bench prints each tail's saturation margin. The make target with codes over
       mismatch seeds is pending.
   * - DR4
     - A 0.9 mV trim step needs a unit near 0.05 fF. MIM or minimum MOS units would put 150 to
       600 fF on D1 and D2 and cost 51 to 194 uW.
     - high
     - Each bit is a pair of unequal MOS capacitors swapped between D1 and D2, so the step is their
       difference and the total load does not move with the code.
     - Rows power, trim_span_down and trim_span_up. The trim bench prints the step of every bit
       and whether the code is monotonic.
   * - DR5
     - The trim lever I/gm grows with temperature, so the step at ff_hot is about 1.08 mV and a
       sign-only search leaves up to a full step.
     - high
     - A half-step element biases the search so that it rounds. The span is sized at ss_cold.
     - Row offset_after_trim at tt, ss_cold and ff_hot with ten seeds each (offset bench).
   * - DR6
     - Input threshold mismatch hardly moves with temperature while the trim lever does. A 15 mV
       correction drifts 2.9 mV from 27 to 85 C.
     - high
     - Fixed tail currents and an offset sigma before trim held near 4 mV.
     - Row drift, five seeds at every corner (drift bench).
   * - DR7
     - Clocking the comparator in all 256 cycles of a row with 60 to 100 fF on each first-stage
       node costs about 100 uW in the comparator alone.
     - high
     - CLK runs only during the ramp and the trim search. The comparator rests in reset otherwise.
     - Row power (column bench).
   * - DR8
     - CI ran 35 to 44 minutes against the 30-minute aim.
     - high
     - Longest rows first in the locked limits, corners listed on the offset and drift rows,
       conversion rows sharing the column runs, and planted faults on short benches.
     - The elapsed time that ``.ci/run`` prints, stated in the README.
   * - DR9
     - Input quads large enough for 4 mV of offset sigma put 50 to 250 fF of gate on each held
       node, so the CDS gain fell to 0.71 to 0.82.
     - medium
     - Ch is sized so that Ch + Ctop stays near Cs / 6, which keeps the gain at 0.84.
     - The column bench prints the CDS gain beside the held level.

Two cases were worked and found sound: droop of the held nodes at 85 C, because every off switch
has a gate-source voltage of -0.45 V or less, and a late decision in the trim search, because the
latch keeps the previous bit and a slow decision only happens when the residual is already near
zero.
