==============================
Trip of a code and its history
==============================

The model bench reads the comparator's trip at eight trim codes from one transient
(``benches/model/trip.spice``), each code tested after one prior decision one ramp step above it,
in the order 32, 32 with SEARCH, 33, 34, 36, 40, 48 and 0. The first version of the deck let the
held nodes float after a test-mode reset, as they do in the search and the ramp. Its trips
depended on the codes tested before them, and its bit steps did not add up.

Failure
=======

The table gives the trips in mV (ramp differential less held differential) at tt on the extracted
comparator and trim array, without mismatch. The first three columns are plain ngspice runs of
the deck on signoff's header and netlist, outside signoff, so without the compatibility mode
(``ngbehavior=hsa``) that signoff selects. The last two are runs in signoff's mode: the model
bench at tt with floating held nodes, and the same deck with AZ and TM closed throughout.

.. list-table::
   :header-rows: 1

   * - Code
     - Floating, forward
     - Floating, reverse
     - Floating, two priors
     - Floating, model bench
     - Held at VCM
   * - 32
     - 2.14
     - 2.37
     - 2.43
     - 1.79
     - 1.32
   * - 32 with SEARCH
     - -0.26
     - -0.21
     - -0.32
     - 0.09
     - 1.90
   * - 33
     - 3.02
     - 3.19
     - 3.60
     - 3.43
     - 2.08
   * - 34
     - 3.08
     - 3.19
     - 2.96
     - 3.08
     - 3.49
   * - 36
     - 4.95
     - 7.12
     - 5.24
     - 5.30
     - 7.06
   * - 40
     - 10.99
     - 11.57
     - 11.34
     - 11.10
     - 10.75
   * - 48
     - 21.53
     - 22.06
     - 22.00
     - 20.60
     - 21.24
   * - 0
     - -38.47
     - -38.47
     - -38.06
     - -38.41
     - -38.94

With floating held nodes code 36 moved by 2.2 mV with the order of the codes, and a second prior
did not remove the dependence, so it is not the comparator's decision memory alone (the decision
bench reads 0.03 mV of it at tt). In the model bench's floating run, bits 0 to 4 added up to
34.6 mV against 40.2 mV for bit 5. The model's trip at code 31, where both the model's and the
transistors' searches ended, therefore read -3.8 mV, while the transistors' codes put it between
+1.0 and +2.5 mV. The model converted 14, 61 and 112 against the transistors' 16, 62 and 113 at
10, 50 and 90 % of full scale, so model_agreement read 2 codes.

Fix
===

AZ and TM stay closed in the trip deck, so the held nodes sit at VCM behind their own switches and
no decision leaves charge on them for the next code. Bits 0 to 4 then add up to 38.0 mV against
40.3 mV for bit 5, and the model's trip at code 31 reads -0.9 mV. The deck no longer carries the
kickback that a floating held node takes in a row.

Open
====

With the held nodes at VCM, SEARCH raises the trip by 0.59 mV, where it must lower it by half a
bit-0 step so that the search rounds, and with them floating it lowers it by 1.7 mV. The cause of
both this and the order dependence is not found. It bears on the finding that the trim bench's
steps disagree with the offset bench's trips (design review W2) and on the rows trim_half_step,
trim_gap and trim_carry_step.

Decision time at ss_cold
========================

The trip deck first timed the decision itself, 1 mV beyond its bisected trip at mid code, each
polarity after the prior that its bisection used. At ss_cold the rising edge after a low prior did
not switch DOUT within its clock at 1 mV (model bench, ss_cold, extracted, commit 214a370). It
switched at 4 mV (2.59 ns), and one clock late at 2 mV. The falling edge switched at 1 mV (2.69 ns).
The trip after a low decision lies apart from the one the bisection found, by about the decision
memory that the ramp hold leaves at ss_cold (design review K2), so 1 mV from one trip is less than
that from the other. The model bench stopped there, with no code difference at ss_cold.

The model bench now takes its decision time from the decision bench's deck as it stands, which
bisects each history's own trip before it times that polarity. With it the bench ran at ss_cold
(decision_ns 2.86, model codes 13, 61 and 111 against 14, 61 and 112, one code apart; per-bench
run at commit 3189676), and the trip deck no longer times edges.
