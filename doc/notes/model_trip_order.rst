==============================
Trip of a code and its history
==============================

The model bench reads the comparator's trip at eight trim codes from one transient
(``benches/model/trip.spice``), in which the held nodes float after a test-mode reset as they do
in the search and the ramp. Each code is tested after one prior decision one ramp step above it,
and the eight codes follow each other in one row. The trips read this way depend on the codes
tested before them by up to about 2 mV, which is more than a bit-0 step.

The table gives the trips in mV (ramp differential less held differential) from four variants
of the deck, all at tt on the extracted comparator and trim array without mismatch. The codes
ran in the order 32, 32 with SEARCH, 33, 34, 36, 40, 48, 0 (forward) or the reverse. In the last
column AZ and TM stayed closed, so the held nodes were held at VCM through their switches.

.. list-table::
   :header-rows: 1

   * - Code
     - Forward, one prior
     - Reverse, one prior
     - Forward, two priors
     - Forward, held nodes at VCM
   * - 32
     - 2.14
     - 2.37
     - 2.43
     - 1.03
   * - 32 with SEARCH
     - -0.26
     - -0.21
     - -0.32
     - 1.90
   * - 33
     - 3.02
     - 3.19
     - 3.60
     - 1.90
   * - 34
     - 3.08
     - 3.19
     - 2.96
     - 3.37
   * - 36
     - 4.95
     - 7.12
     - 5.24
     - 7.12
   * - 40
     - 10.99
     - 11.57
     - 11.34
     - 11.28
   * - 48
     - 21.53
     - 22.06
     - 22.00
     - 21.42
   * - 0
     - -38.47
     - -38.47
     - -38.06
     - -37.94

Code 36 moves by 2.2 mV with the order, and bit 1's step reads from 0.5 to 2.3 mV. With the held
nodes at VCM, SEARCH raises the trip by 0.88 mV, where it must lower it by half a bit-0 step; with
them floating it lowers it by 2.4 to 2.6 mV. A second prior did not remove the dependence, so it
is not the comparator's decision memory alone (the decision bench reads 0.03 mV of it at tt).
The cause is not found. It bears on the findings that the trim bench's steps disagree with the
offset bench's trips (design review W2) and on the rows trim_half_step, trim_gap and
trim_carry_step.

The model bench keeps the forward order with one prior, because it follows the search, which
starts at mid code with SEARCH high, and its bisection changes one code at a time. The model's
parameters therefore carry this uncertainty of about 2 mV in the larger steps, and the codes at
which its search ends can differ from the transistors' by a few codes while the offset left after
trim stays within a step.
