Latch noise along the decision
==============================

The comparator's share of the read noise follows Nuzzo et al., "Noise Analysis of Regenerative
Comparators for Reconfigurable ADC Architectures" (IEEE TCAS-I, 2008): each noise source is
weighed by how much a charge from it at a given time moves the decision, against an input step.
The noise bench estimates three terms this way, all referred to the held differential.

.. list-table::
   :header-rows: 1

   * - Term
     - Noise source
     - Weight
   * - comparator_integration_mv
     - input pairs and tails, .noise density at the start of evaluation
     - integration over the time that the measured integral of gm implies
   * - comparator_reset_mv
     - kT/C left on D1, D2, OUTP and OUTN by the reset
     - a charge at the start of evaluation, OUTP weighed output_weight times D1
   * - comparator_latch_mv
     - noise current of the latch devices into OUTP and OUTN
     - a charge on OUTP at each of five times along the decision

Method of the latch term
------------------------

A first transient of the clocked copies times the read, where the larger output split reaches
100 mV. The span from the clock edge to the read is cut into five equal parts, and five more
clocked copies each take a 0.03 fC charge on OUTP at the middle of one part. Each copy's split at
the read, against the split of a 1 mV input step, gives the weight of that time in mV per fC
(``latch_weight_mv_per_fc_1`` to ``_5``). The levels of D1, D2, OUTP and OUTN at the same times
are printed too.

For each time, the latch copy is held at those levels through 10 ohm resistors, and ``.noise``
gives the noise current into OUTP. Its thermal part is white over the decision, so its mean
power density from 100 MHz to 1 GHz is taken as its level S. A white current of one-sided density
S weighed by w(t) leaves a variance of the integral of S w^2 / 2 over time. The five parts are
summed by the midpoint rule, and OUTN adds as much again.

The earlier estimate took the latch's noise at the bias of full regeneration, over one
regeneration time constant, with the weight of a charge at the start of evaluation. Most of the
latch's noise current flows late, when a charge no longer moves the decision much. The earlier
estimate read 0.64 mV for the latch at ff_hot on the comparator with the buffered NAND latch and
the first trim array, and the present one reads 0.52 mV on the present trim array. The two
circuits differ, so the figures do not isolate the change of method.

Figures
-------

The table gives the noise bench on the schematic (comparator with kept pair sources, trim with
units of 0.045 um), in mV rms at the held differential.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - follower_mv
     - 0.218
     - 0.202
     - 0.234
   * - comparator_integration_mv
     - 0.245
     - 0.157
     - 0.365
   * - comparator_reset_mv
     - 0.274
     - 0.159
     - 0.429
   * - comparator_latch_mv
     - 0.274
     - 0.138
     - 0.525
   * - comparator_noise_mv
     - 0.458
     - 0.263
     - 0.770
   * - read_noise_mv
     - 0.535
     - 0.363
     - 0.829

At ff_hot the latch weights were 5.7, 30.9, 19.7, 9.4 and 1.5 mV per fC at 0.11, 0.33, 0.55,
0.77 and 0.99 ns after the edge. Five points sample a weight that peaks early, so the sum is
coarse. The estimate stays linear about the decision and takes each copy's trajectory as that of
the noisy comparator.
