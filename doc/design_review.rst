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
     - Current-source tails mirrored from IBIAS, with their gates on TBIAS and a clocked switch
       below each (see R2.3), so the source step does not depend on the gate level.
     - Row codes at level 0.9, every corner (column bench).
   * - DR3
     - With switch tails, pair A carries two to three times the current of pair B at 90 %, so pair
       B's mismatch is reweighted and a trim found at VCM leaves 0.3 to 0.54 LSB rms.
     - high
     - Fixed tail currents. The tails must stay saturated at ss_cold with their gates at 0.9 V.
       Their finite output resistance still weights the pairs unequally at 90 % (see R3.7).
     - The decision bench prints the tails' saturation margin. The make target with codes over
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

Findings of the second review
-----------------------------

The second review read the plan against the specification and worked three cases by hand. Each
was then run on the schematic, and each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The half-step element followed TM, which opens before the search, so all six decisions ran
       without it. The sign-only search then truncated, and the residual reached a full step
       (about 1 mV at ff_hot).
     - high
     - The half step has its own pin, SEARCH, which the trim logic holds high through the six
       decisions and low afterwards. TM drives only the plate switches.
     - Own row trim_half_step (0.35 to 0.65 of a bit-0 step, trim bench, every corner) and row
       offset_after_trim.
   * - R2.2
     - Rising-edge logic launches each new trim code on the edge that starts the next evaluation,
       so the trim capacitors switch on D1 and D2 while the first stage integrates.
     - high
     - The search samples DOUT and updates TRIM on the falling edge of CLK, while the comparator
       is in reset.
     - The column and offset benches run the RTL through d_cosim. The flow constraints (DOUT
       3.5 ns after the rising edge, TRIM settled before the next one) are pending with the flow.
   * - R2.3
     - The tail gates swung with the clock, and their charge pumped TBIAS over the 128 ramp clocks,
       so the trim lever found in the search no longer held late in the ramp.
     - high
     - The tail gates stay on TBIAS, and a clocked switch below each tail closes for evaluation.
       The cancel capacitor of the plan's suggested fix was tried first and failed at the
       corners (see the design note on tail bias pumping).
     - Own row tail_change (at most 1 %, tail bench, every corner) and row offset_after_trim,
       whose sweep runs after the search.

Review of the sampled ramp and the switched tails
-------------------------------------------------

Two changes depart from the plan: the comparator samples the ramp in reset onto 520 fF, and each
tail keeps a static gate with a switch below it. A separate review tried to break both with
concrete cases, on the schematic. Its findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The W=0.84 ramp switch had 208 kohm at 0.9 V at ss_cold, so the held ramp lagged the pin
       by tens of millivolts. The 10 % level read +10.3 LSB at ss_cold.
     - high
     - An lvt NMOS and an own-well PMOS of W=8, full-size NMOS dummies, and a ramp that steps as
       CLK falls (see the design note on the ramp switch).
     - Row codes at 10, 50 and 90 %, every corner (column bench).
   * - R3.2
     - The decision bench could not find a trip point that held for the timed clock, so the
       decision-time row was void.
     - high
     - The ramp switch fix, and a bench in which each polarity has its own history of decisions
       and its own trip point.
     - Row decision_time (decision bench).
   * - R3.3
     - The channel charge of the ramp switch depends on the ramp level, which the trim at VCM does
       not see.
     - medium
     - NMOS dummies sized from whole-column runs at 90 %.
     - Row codes at 90 %, every corner.
   * - R3.4
     - INP carried a wire estimate and ramp_p none, so their evaluation kicks differed by about
       0.6 mV.
     - low
     - Wire estimates on ramp_p and ramp_n.
     - Row codes.
   * - R3.5
     - The kT/C of the two ramp capacitors adds to the read noise.
     - low
     - None needed. The estimate is about 0.14 mV at ff_hot.
     - Row read_noise prints it as its own term (noise bench).
   * - R3.6
     - Each tail drain charges to VDD18 in reset and dumps its charge at the start of evaluation,
       which couples into TBIAS.
     - low
     - None needed. TBIAS returns within the cycle, and its rest level moves by about 0.1 mV from
       the search to the last ramp clock.
     - Own row tail_change (tail bench).
   * - R3.7
     - With 0.35 V across the tail at ss_cold, the tail current depends on the level of its
       pair's gates, so the pairs are weighted unequally at 90 % and pair B's offset is not fully
       trimmed.
     - medium
     - Still open. Tails and diode at L=0.7 were tried and moved the 90 % trip error at ss_cold
       from -2.23 to -2.13 mV only, so this is not the main term of that error.
     - Row codes at 90 %. The make target with codes over mismatch seeds is pending.
   * - R3.8
     - The single W=1 bias diode has about 18 mV of threshold sigma, which moves both tails by
       over 20 %. At +3 sigma the first decision after a rest did not resolve at ss_cold.
     - high
     - The diode is W=5 at 10 uA (ten sink units), so its sigma falls to about 8 mV.
     - Row decision_time over corners. The decision bench has no mismatch samples yet.
   * - R3.9
     - After a rest the tail sources have decayed, so the first decision of a burst is slower
       (3.45 ns at ss_cold, 0.5 mV).
     - medium
     - The search discards its first clock. Ramp step 0, which decides the dark code, is still
       exposed.
     - Still open. The dark-conversion make target is pending.
   * - R3.10
     - The changes add clocked switches and a wider bias branch.
     - low
     - None needed.
     - Row power (column bench).
