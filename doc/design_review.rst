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
       from -2.23 to -2.13 mV only, so this is not the main term of that error. With the drawn
       core the 90 % code at ss_cold read 1.36 LSB, most of it from where the column bench read
       the held level (X3); read where the first step compares it, 0.89 LSB (column bench,
       extracted, commit d3b4305).
     - Row codes at 90 %. The make target mismatch_codes.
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

Review of the first landing
---------------------------

The landed schematic column was read with its netlists, benches and measurement code, and the
offset, noise and column benches were run again on it. The findings below are the result. Each
fix was run on the schematic, and the rows that judge offset and decision time now run on the
extracted comparator and trim array.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trim members reached D1 and D2 through lone NMOS switches with their gates on VDD18,
       which stopped conducting near 1.1 V at tt and 0.9 V at ss_cold, while the outputs split
       with the first stage near 1.3 to 1.5 V. The trim's weight then followed each switch's
       threshold, and the span ran from 26 mV at ss_cold to 48 mV at ff_hot.
     - high
     - Members are pfet_01v8 gates over an n-well on VSS, in accumulation, whose capacitance is
       flat above 0.6 V. Each member reaches D1 or D2 through a transmission gate (see the notes
       on trim members and on trim margins).
     - Own row trim_margin (trim bench, every corner and ten seeds), which reads the split level
       and the gate and member margins from replica devices. The minimum transmission gate still
       has a dead band near 0.85 V at ss_cold (V1 below), so the row is pending.
   * - L2
     - The steps were differences of 0.04 um in 4 to 13 fF members, so mismatch moved them. At tt
       seed 1 the step from code 27 to 28 was 2.4 bit-0 steps, and SEARCH moved the trip the
       wrong way, which left -2.15 mV after the search.
     - high
     - Bit 0 is two one-unit pairs and the half step one, all of equal width with lengths that
       differ by whole 0.05 um units in one model bin. Bits 3 to 5 swing one, two and four
       identical members. The steps of bits 0 to 2 still move with the mismatch of the minimum
       transmission gates' channel charge.
     - Own rows trim_half_step, trim_gap and trim_carry_step with ten seeds at every corner
       (trim bench), and row offset_after_trim. These rows are pending with their figures (V2
       below).
   * - L3
     - The first stage integrated for about 0.45 ns before the lvt latch engaged, a gain near 2.3
       at ff_hot, so output reset (0.40 mV) and latch (0.62 mV) noise outweighed integration
       (0.35 mV), and read noise was 0.87 mV.
     - high
     - A standard-threshold latch PMOS saturated the first stage first (2.87 mV) and a larger
       trim load gave 0.97 mV, so neither was kept. The latch term is now taken along the
       regeneration, at five points each weighted at its own time (see the note on the latch
       noise estimate).
     - Row read_noise (noise bench, every corner), which prints each term. It is 0.829 mV at
       ff_hot on the schematic and stays pending.
   * - L4
     - The floating held pair rose 11 to 13 mV on the first evaluations after a rest and sagged
       in the pause after the search, while the ramp pair was resampled every cycle.
     - medium
     - Three dummy clock cycles before the search and three before the ramp in every bench that
       runs them, and 2 uA keeper devices from TBIAS that hold each pair's source in reset.
     - The offset and column benches print the held common mode at the last search decision and
       at the first ramp step (898.4 and 898.5 mV at tt, schematic).
   * - L5
     - The trip after six high decisions lay 0.59 to 1.30 mV from the trip after six low ones.
       The NOR latch loaded OUTP and OUTN with a Miller capacitance that followed the stored
       state, the decision bench held RAMPP at its prior level while sampling, and the pair
       sources floated in reset.
     - high
     - Each comparator output now drives one inverter into a NAND latch, the bench samples at
       VCM as a row does, and keeper devices bias the pair sources in reset (see the note on the
       memory of the last decision).
     - Own row decision_memory (at most 0.2 mV, decision bench, every corner): 0.06, 0.32 and
       0.03 mV at tt, ss_cold and ff_hot on the schematic, pending at ss_cold. W=16 ramp switches
       brought ss_cold to 0.04 mV but moved the 90 % code at ff_hot by -1.8 LSB and were reverted. The offset bench takes its trip
       after priors one ramp step away (see the note on decisions before the offset bench's trip).
   * - L6
     - An early front-end deck was used by no configuration or target.
     - low
     - Removed.
     - Reading.
   * - L7
     - The offset, decision and tail benches repeated their supplies, test-mode controls, trim
       drivers and search logic.
     - low
     - The offset and tail benches include one fragment, benches/test_mode.spice. signoff
       inlines it and rewrites the d_cosim image path inside it. The decision bench still has its
       own lines. It could include the fragment with the search never started, which was not
       done in this round.
     - Reading; the offset and tail rows run through the fragment.
   * - L8
     - The drawn core, its analog configuration and the wider trim runs add to a CI that already
       took 18 minutes.
     - medium
     - The planted layout fault aims at LVS, which takes seconds. A shorter deck for the trim's
       mismatch rows was tried and saved only 6 % of a run, because the margin row needs every
       code, so the trim bench runs whole for every sample.
     - The elapsed time that ``.ci/run`` prints, stated in the README.
   * - L9
     - A dark pixel was held at 29 mV (tt) and 23 mV (ss_cold), codes 8 and 6, because the
       transfer pulse pulls the floating diffusion down by its channel charge and feedthrough.
     - medium
     - A conversion in test mode, with both plates on VCM, reads code 0 at every corner, so the
       comparator and ramp add no pedestal. The pixel's pedestal is a black level that you
       subtract (see the note on the dark pedestal).
     - Make target dark_conversion, recorded in its note.

Review of the redrawn comparator and trim array
-----------------------------------------------

A reviewer who had no part in the redraw read the new comparator, trim array and SR latch with
their benches, ran the trim bench at ss_cold and ff_hot (nominal, and ff_hot samples 1 to 4) and
the decision bench at ss_cold on the schematic, and ran the trim search on the measured steps in
a short model of the search logic. The findings and their state are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The minimum transmission gates of the trim have a dead band at ss_cold: with body effect
       neither half conducts near 0.85 V (margin -146 mV), below the split level of 1.40 V, so
       every member lags D1 and D2 inside the decision window.
     - high
     - Not fixed. Gates of lvt halves, or a trim with no switch on D1 and D2, would remove it.
     - Own row trim_margin, pending.
   * - V2
     - The low bits and the half step still follow the gates' mismatch. At ff_hot samples 1 to 4
       bit 1 weighs 1.56 to 3.40 bit-0 steps, the half step 0.35 to 0.86 and the gap 0.13 to 1.40,
       and the search on those steps ends up to 1.51 mV from the trip.
     - high
     - Not fixed. Taking the switches off D1 and D2 for bits 0 to 2 and the half step (a member
       whose well or diffusion is switched between VSS and VDD18) is the next attempt.
     - Own rows trim_half_step, trim_gap and trim_carry_step and row offset_after_trim, pending.
   * - V3
     - The own trim rows are in bit-0 steps, so they do not bound the residual in millivolts. Sample
       1 at ff_hot passes trim_half_step and trim_gap, yet an offset just under +5.25 mV keeps
       code 35 and leaves 1.12 mV, because that code step is 1.82 mV.
     - medium
     - Not done. A row on the worst residual of the search, computed from the measured steps,
       would bound it.
     - Row offset_after_trim, which measures the residual of the search itself.
   * - V4
     - trim_carry_step fails on swung members below their binary weight, which only overlap codes
       and still let the rounding search end within half a step (0.52 mV at ss_cold and 0.78 mV at
       ff_hot, nominal). Its text also said the search would then leave more than three quarters
       of a step.
     - medium
     - The lower bound stays, because every step must keep its sign under mismatch (the
       architecture, Decisions that shape the design, decision 7). The row's text and the note on
       trim margins were corrected.
     - Own row trim_carry_step, pending.
   * - V5
     - signoff/pending did not list the trim rows that fail.
     - medium
     - Listed with their figures.
     - The CI run's verdict.
   * - V6
     - trim_margin reads one replica of each kind, so ten samples reach about 1.6 sigma, while the
       worst of 48 gates of each kind lies near 2.3 sigma. The margin is overstated by about 10 mV
       (NMOS) and 17 mV (PMOS).
     - low
     - Not fixed. The row is pending for V1 anyway.
     - Reading of the trim bench.
   * - V7
     - The trim netlist gave swung weights of 7.5 and 6.3 bit-0 steps, where the bench measures
       7.0 at ss_cold and 6.6 at ff_hot, and said that every gate conducts over the whole swing.
     - low
     - Rewritten from the reviewer's trim runs.
     - Reading.

The reviewer also found these sound: the trip memory is 3.7 uV at ss_cold with a relative
tolerance of 1e-6 and 16 bisection steps, so the row's zero is not a rounding artefact; the
keepers leave no node floating and do not move the trip; SEARCH is high for exactly six edges and
TRIM moves only in reset in the offset and column benches; and the NAND latch settles to the right
state after a 50 uV decision at ss_cold.

Review of the drawn core in the macro
-------------------------------------

Once the macro's benches ran on the extracted comparator and trim array, a second reviewer who
had no part in the work read the changed trim array, comparator, bias branch, layout script and
benches, and ran the trim, offset, decision and tail benches on the extraction (one corner at a
time, no mismatch unless stated), with private copies of some decks. The findings and their
state are below. The figures in the last column are from the runs named there, on the netlist
of the commit that carries this section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The extracted trim array was neither binary nor monotonic: at ff_hot bit 3 was 3.9 bit-0
       steps and the carries into bits 3 to 5 read -1.12, -0.67 and -1.05 steps. The bit-0 large
       members were drawn at L=0.56 against 0.555, and each large member node carried 0.10 to
       0.28 fF more wiring than its small partner.
     - high
     - Every member is drawn at its netlist length, and the pair nodes are wired alike (large
       minus small now 0.035, 0.026, 0.087 and 0.176 fF for bit 0, the half step, bit 1 and bit
       2, which is what the longer gate itself adds). The unit length step went back to 0.05 um
       and the swung members to L=0.93.
     - Own rows trim_gap and trim_carry_step over ten samples at every corner (pending).
   * - W2
     - The trim bench and the offset bench disagree on one bit-0 step. At ff_hot the trim bench
       read 2.32 mV for the step from code 34 to 35, while the offset bench's trips at codes 33
       to 35 gave steps of 1.54 and 1.35 mV. The trim bench drives the inputs and takes its
       priors 80 mV away, where a conversion's held nodes float and its priors lie one ramp step
       away.
     - high
     - Not resolved. Which bench is off was not found.
     - Listed in signoff/pending (trim_bench_setup).
   * - W3
     - The tails were drawn as ten fingers of 5 um against a 2.5 um diode, and carried 16 times
       the diode's current at ss_cold and 23 times at ff_hot instead of 20. The decision bench
       at ss_cold read 3.80 ns.
     - high
     - The tails are drawn in fingers of the diode's width, and the diode and tails are at L=0.7.
     - Row decision_time; tail bench.
   * - W4
     - The W=2.5, L=0.35 diode has 11.6 mV of threshold sigma against 8.2 mV at W=5, which undid
       the fix of R3.8. A 3-sigma diode gave 5.10 ns at ss_cold.
     - high
     - The diode is at L=0.7, which restores its area.
     - The make target decision_mismatch, rerun on the extracted core of commit 83a10fe: 2.74
       to 2.97 ns over eight samples at ss_cold. Its tail margins went negative in six samples
       and samples 5 and 7 stopped in the bench's fine search (pending tail_saturation_spread
       and decision_window).
   * - W5
     - signoff/pending did not match the extracted runs (decision_time at 3.80 ns was not listed,
       and reasons still quoted schematic figures).
     - medium
     - Rewritten from the runs of this netlist.
     - The CI run's verdict.
   * - W6
     - A reversal at the carries of bits 1 and 2 gates nothing: the trim bench prints
       ``monotonic``, but no row holds it.
     - medium
     - Own row trim_monotonic holds ``monotonic`` at 1 over ten samples at every corner.
     - Own row trim_monotonic.
   * - W7
     - No row holds the tails in saturation, although the decision bench prints their margin.
     - medium
     - Own row tail_saturation holds the decision bench's tail margin above zero at every
       corner. The current's sensitivity to the tail's voltage is not gated.
     - Own row tail_saturation.
   * - W8
     - The keeper comment said under 1 uA where the keeper carried 1.67 uA at ff_hot (at L=0.35).
       signoff sim prints "met on the schematic" for rows whose comparator and trim were
       simulated from their extraction, although its netlist line names them correctly.
     - low
     - The comment was corrected. The tool's wording is not the project's to change.
     - Reading.

The reviewer also found these sound: every trim member node always has one conducting gate, so
none floats, and an off lvt gate at ff_hot leaks only attocoulombs over a decision; the worst
transmission-gate margin is 109 mV at ss_cold, 327 mV at tt and 566 mV at ff_hot; tail_change is
0.035 % at ss_cold; and the decision bench's trip search stops, rather than passing, when a
measurement fails or the trip lies outside its window.

Findings of the drift and codes runs
------------------------------------

The rows drift and codes, met on the schematic, were missed once the macro simulated the drawn
core. Diagnostic runs of the core, column and drift benches on the extraction of commit 87b1cab,
and per-bench runs on commit d3b4305, found the following. The runs are named in each entry and
in the notes it cites.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The latch tile's halves were a plain mirror image (A B B A), so the two sides had
       different neighbours. D1 coupled 0.66 fF into OUTP against 0.51 fF from D2 into OUTN, and
       those 0.15 fF moved the core's trip by 1.7 mV, with a temperature term of 0.9 mV from
       -20 to 85 C (core bench, tt, extracted, reltol=1e-5).
     - high
     - The tile is drawn A B A B, its right half the left half's mirror image with the sides
       exchanged (0.60 and 0.57 fF). The core's temperature term is 0.4 mV.
     - The core bench's trip, the drift bench, and the note on the layout.
   * - X2
     - In a channel the upper twin's stripes climbed three tracks further than the lower twin's,
       so D2 carried 1 fF more than D1 once the latch tile's pins moved.
     - medium
     - Both twins' stripes reach the higher of their two tracks. Magic's node table gives D1 and
       D2 the same area and perimeter on every layer; 0.55 fF of difference is left, from what
       lies under the two spines.
     - The extraction's wiring figures in the note on the layout.
   * - X3
     - The column bench read the held differential 3 ns before the first ramp edge, 2 ns into
       the reset after a dummy evaluation, while the held nodes were still 2.1 mV from their
       settled level (ss_cold, 90 %). The codes row read 1.36 LSB there (CI run at 87b1cab).
     - high
     - The bench reads the held pins 0.2 ns before the first ramp edge, as the offset bench reads
       its pins, with a unit test of a recovering held node. The same waveforms then give 0.84
       LSB at that corner, and read before the comparator starts clocking 0.25 LSB.
     - Row codes; the note on the held read.
   * - X4
     - The core bench bisected its trip at the configuration's reltol=1e-4, where the trip of the
       drawn core scattered by up to 3.6 mV between runs, so the decision was timed up to 3.6 mV
       from the intended 1 mV overdrive.
     - medium
     - The core bench bisects and times at reltol=1e-5.
     - Row core_decision_time.
   * - X5
     - The drift follows the trim code, about 0.4 mV per code from 27 to 85 C at every corner:
       the latch PMOS thresholds reach the input through a first-stage gain that falls with
       temperature (0.34, 0.42 and 0.53 mV per mV at -20, 27 and 85 C), while the trim's lever
       stays within 6 %. Samples that need more than about seven codes miss the row.
     - high
     - Not fixed. Longer latch PMOS raised the gain to the input, and standard-threshold ones
       let the first stage lose its gain before the latch engaged.
     - Row drift, pending; the note on drift with the drawn core.
   * - X6
     - A mismatch sample's draws are dealt to the devices in netlist order, so sample N of the
       schematic, of one extraction and of the next are different dies (codes 24, 44 and 28 for
       tt sample 1). An earlier reading of the drift compared samples across netlists by number.
     - medium
     - Figures are compared across netlists only as sets of samples, never sample by sample.
     - Reading; the note on drift with the drawn core.
   * - X7
     - The row pair_sigma judges ten samples. Over thirty, the pairs bench with every device
       varied gives 9.30 mV on the extraction with the present latch tile and 9.55 mV on the one
       before it (tt), so the 5.68 mV that met the row in the CI run of 87b1cab came from its
       ten draws; the row's own ten samples now read 12.67 mV.
     - high
     - Not fixed. Latch PMOS at W=6 gave 6.75 mV but stopped the decision bench at ss_cold;
       input and ramp units at W=10 gave 7.43 mV at 133.6 uW (see the note on the offset sigma
       before trim).
     - Row pair_sigma, pending.

Review of the drawn core
------------------------

A reviewer who had no part in the drawn core read the netlists, benches, notes, layout script
and pending list of commit e91a3e7, ran the core bench at tt (seven variants) and ss_cold (three),
the trim bench at ss_cold without mismatch, the decision bench at ss_cold (four variants), a
column run at tt and three operating-point decks, and a clean-clone CI run. K4 and K5 are repaired
here without a change to the circuit. K1, K2 and K3 need a redesign of the first stage, the ramp
hold and the trim array, and stay open with their rows on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The first stage hands over to the latch after a gain of about 2.4. INN and RAMPN both sit
       at VCM in a row, so pair B adds half of each first-stage node's current and no signal, and
       the gain is about (gm/I of one input device) x (first-stage level at the handover) / 2.
       10 mV on latch PMOS MP1 moves the trip by 3.4, 4.2 and 5.3 mV at -20, 27 and 85 C (core
       bench, tt, schematic), which sets the drift, half of the pair sigma and the latch's noise
       term. The lvt input quads alone give about 8 mV of sigma at the kit's 13.89 mV um slope.
     - high
     - Open. The first stage is to be re-derived from a budget of gain, matching, noise and power
       by group, and redesigned.
     - Rows pair_sigma, drift and read_noise, pending.
   * - K2
     - The ramp hold does not settle in reset at ss_cold. Its standard PMOS switch has a threshold
       of 0.97 V at 0.9 V and -20 C and passes about 30 uS against 700 uS for the lvt NMOS beside
       it, so about 4 % of each evaluation's kick stays on ramp_p, which is 0.87 of the 0.92 mV
       memory (decision bench, ss_cold, extracted). The decision bench also steps its ramp
       upward, which a conversion never does, and its 2 mV fine window cannot read a larger
       memory.
     - high
     - Open: hold switches that restore the hold at every corner within the power row, and
       priors made as a conversion makes them. The switch's comment in the comparator netlist,
       which said that the PMOS carries the upper ramp levels, is corrected.
     - Row decision_memory and the finding decision_window, pending.
   * - K3
     - The trim steps fail at ss_cold with no mismatch: carries of 1.26, 1.84 and 1.34 bit-0
       steps and a gap of 0.84 (trim bench, ss_cold, no samples, extracted), because bits 3 to 5
       are whole gates and bits 0 to 2 are 0.05 um length differences of about 0.23 fF, whose
       ratio moves with corner. The members' capacitance knee lies at 717 mV, near where the latch
       takes over at ss_cold, so trim_margin, read at the output split, overstates the margin.
       Each code change also hands D1 or D2 to other transmission gates, whose channel charge
       scatters under mismatch.
     - high
     - Open: every bit built from one element and one unit, no switch channel on D1 or D2 whose
       charge follows the code, and the margin judged where the latch takes over. The pending
       reasons of trim_gap and trim_carry_step now give this cause.
     - Rows trim_half_step, trim_gap, trim_carry_step, trim_monotonic and offset_after_trim,
       pending.
   * - K4
     - CI took 57 min 39 s on 8 cores for about 380 CPU-minutes of simulation, so a machine with
       2 cores would need over 2.5 hours against CI's 2 hours.
     - high
     - Partly mended. .ci/run prints its elapsed time and the CPU time of its children. The offset, drift, pairs and noise benches are leaner, and the
       pairs and trim bisections are shorter (the trim's coarser than its figures want), without
       dropping a row, corner, sample or check. Open: the clean-clone CI run of commit 44ce233 needed about
       970 CPU-minutes for the macro on this machine, mostly trim, model and drift.
     - The pending item ci_time; the times that .ci/run prints; the note on bench run times.
   * - K5
     - The pending row sim_wording called signoff's "on the schematic" wording a tool defect.
       signoff marks a row schematic whenever any cell of its bench has no layout, which is true of
       every macro bench, and no verdict changes.
     - medium
     - The row is removed. The README says which cells are extracted.
     - Reading.
   * - K6
     - ramp_p and ramp_n couple unequally to the clocks (clkb 0.28 against 1.11 fF, clke 1.16
       against 0.71 fF, clkd 0.93 against 1.14 fF, extracted comparator). A quad reordered
       A A B B would pass DRC, LVS and every bench, because the kit's mismatch has no gradient
       term.
     - medium
     - Open: twin nets routed alike against every clock, and a layout script that refuses a quad
       whose devices' centroids differ, in the redraw.
     - The layout note's coupling table and the planted layout fault, when redrawn.

Review of the model, the trim-search benches and the flow
---------------------------------------------------------

A reviewer who had no part in them read the column model, the model bench and its decks, the
trim-search bench and reset test, the flow script and constraints, the planted faults and their
tests at commit 4350d00, ran the cds bench at tt, the flow's timing on the routed design, and
Icarus runs of the model and the bench with altered copies of the comparator model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim-search bench accepted any search that ended within one code of the nearest, so a
       comparator whose half step was doubled, removed or of the wrong sign passed at the bench's
       own seed (0, 1 and 11 failures in 400 searches).
     - medium
     - The bench also requires the code that a sign-only search with the half step keeps. The
       doubled, removed and flipped half steps now give 134, 143 and 285 failures.
     - Row sar_bench; a test that runs the bench on a copy with the half step flipped.
   * - R2
     - A port misnamed in the constraints only warns in OpenSTA, so its paths went untimed and the
       slack still passed (2.196 ns in place of 0.071 ns at the slow corner).
     - medium
     - The slack script stops unless every port exists and times a path, and the figures fail on
       any STA warning or error in the timing log.
     - Rows sar_slack_slow and sar_slack_fast; a test with a warning in the slack log.
   * - R3
     - The model's known-code test sat on a tie (trip of code 25 less the half step at
       -1.4e-15 mV), and a doubled half step passed every model test.
     - medium
     - Two known rows with the trip 0.2 mV either side of zero, which a doubled or removed half
       step moves to another code.
     - The model's Icarus tests.
   * - R4
     - The DNL and INL code has no test with a gain error, so a gain error of the wrong sign or
       size passes its tests.
     - low
     - Tests with staircases 2 % wider and 3 % narrower, and a transition taken from the middle of
       an uneven bracket.
     - The model measurement tests.
   * - R5
     - The model read "25.6.3x" and "0.8 V/mV" as numbers.
     - low
     - The model refuses a line whose value does not end it.
     - The model's Icarus tests.
   * - R6
     - The model records give the sigma of the offset after trim without its mean (-1.41 mV),
       which hides the bias from the trip deck's half step of the wrong sign.
     - low
     - The records print the mean and rms beside the sigma.
     - make model_records.
   * - R7
     - The model records name the commit of the tree that ran them, not of the model-bench run
       whose parameters they use.
     - low
     - Open: the parameter file to carry the revision of its run.
     - None yet.
   * - R8
     - The pending list called the model and the circuit fault unbuilt, and the README named the
       trip deck as the source of the decision time, which now comes from the decision deck.
     - low
     - Corrected.
     - Reading.
   * - R9
     - The swing deck types in the column bench's photodiode, photocurrent and row timing, so a
       change to the column bench alone would blame the model for a disagreement.
     - low
     - Open: one included fragment for both decks.
     - Row model_agreement.
   * - R10
     - The model's search runs on an exactly zero held input, while the row's search sees the
       kT/C of AZ and the hold capacitors, which a fresh sample then replaces.
     - low
     - Open: draw that noise onto the held input for the search.
     - The model records' noise histogram.

Findings of the user documents
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The dark codes held only for the benches' 100 ns photodiode emptying, the row timing only
       for a 1 pF column line, unstated.
     - low
     - Stated in the datasheet's pins table and Dark level, and the note Dark pedestal.
     - Reading.
