Column model
============

The real-number model (``model/huacol_model.sv``) converts one row as the transistors do. It holds
the differential INN - INP at the CDS gain times the column swing plus the sampling pedestal, with
one Gaussian draw of the held-node noise a conversion. The comparator (``model/comparator_model.sv``)
decides on the ramp differential less the held differential against a trip that moves with each
trim bit and with SEARCH, with a Gaussian draw of its own noise in every decision, and holds each
decision as the SR latch does. The trim search of ``rtl/trim_search.sv`` runs on it in test mode
with a zero held input, and then the 128 ramp steps give the code. The model reads its parameters
from a file of ``key = value`` lines, and the swing and the noise seed as plusargs::

    vvp -n huacol_model.vvp +parameters=model_parameters.txt +swing_mv=292.6 +seed=1 [+noiseless] [+rows=N]

The model bench (``benches/model.py``) simulates the blocks at the corner of its run, writes
``model_parameters.txt`` into its run folder, converts 10, 50 and 90 % of full scale in the model
and on the transistors (``benches/column.spice``), and prints every parameter, both codes at each
level and code_difference_max. The model converts without noise there, because the transistor
transients carry none.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - How they are read
   * - cds_gain, pedestal_mv
     - ``benches/model/cds.spice``
     - Held differential against column swing at three swings, fitted by a line, with a driven diffusion, the pixel's follower and the whole macro, row timing from AZ opening to the first ramp edge
   * - column swing at each level
     - ``benches/model/swing.spice``
     - Pixel, sink and CDS plates with the row timing of the column bench
   * - offset_mv, step0_mv to step5_mv, half_step_mv
     - ``benches/model/trip.spice``
     - Trip at codes 32, 32 with SEARCH, 33, 34, 36, 40, 48 and 0, bisected after a prior one ramp step above, held nodes at VCM (note "Trip of a code and its history")
   * - decision_ns
     - ``benches/decision.spice``
     - The decision bench as it stands: the slower polarity 1 mV beyond each history's trip
   * - noise_mv, held_noise_mv
     - ``benches/noise.spice``
     - The read-noise terms of measure/noise.py: comparator and ramp kT/C in every decision, follower, AZ and hold kT/C once a conversion


The CDS deck also stands as the bench ``cds`` of its own, which prints cds_gain and pedestal_mv.
``make model_records`` runs the model alone from one model-bench run for the transfer with its DNL
and INL, 1,000 noisy conversions at mid scale and the offset after trim over 1,000 offset draws,
and writes ``doc/notes/model_records.rst`` and ``build/model_records.csv``.
