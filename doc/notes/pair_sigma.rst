Offset sigma before trim
========================

The row pair_sigma (at most 8 mV) takes the sigma of the untrimmed offset over ten mismatch
samples at tt, with every device varied (pair 5), and prints one pair at a time beside it. It
read 5.68 mV in the CI run of commit 87b1cab and 12.67 mV in the signoff run of commit d3b4305,
whose only change to the comparator was the latch tile's drawing. Ten samples give a sigma
within about +-25 % of the true one, and a sample's draws depend on the netlist's device order
(design review X6), so the pairs bench was run on thirty samples on both extractions: 9.30 mV on
d3b4305 and 9.55 mV on 87b1cab (``signoff sim -j 4 signoff/huacol.toml pairs --corner tt
--samples 30 --at pair=5``, extracted). The row is missed on both; the earlier pass came from its
ten draws.

What sets it
------------

In the kit's models the threshold mismatch of a device is its only mismatch term, with a sigma of
10.89 mV um / sqrt(W L) for the low-threshold PMOS, 5.86 for the standard PMOS and 3.36 for the
standard NMOS (``models_global.spice``). Diagnostic runs of the core bench (schematic, tt,
27 C, 10 mV in series with one gate) give the trip's sensitivity to each device. Together:

.. list-table::
   :header-rows: 1

   * - Devices
     - Threshold sigma
     - Seen at the input
     - Offset sigma
   * - INP against INN, eight fingers of W=4, L=0.35 lvt each
     - 3.25 mV for each input's mean
     - 0.98 (2.44 mV for 10 mV on one unit of four)
     - 4.5 mV
   * - RAMPP against RAMPN, the same
     - 3.25 mV
     - 0.98
     - 4.5 mV
   * - Latch PMOS, W=3, L=0.35 lvt
     - 10.6 mV each
     - 0.42
     - 6.3 mV
   * - Latch NMOS, W=1, L=0.3
     - 6.1 mV each
     - 0.06
     - 0.5 mV

Their sum in quadrature is 8.9 mV, close to the 9.3 mV of the thirty samples. The latch PMOS
weigh most, because D1 and D2 reach the latch PMOS threshold, where the latch starts, after a
first-stage gain of only about 2.4; the same gain falls with temperature and sets the drift (see
the note on drift with the drawn core).

What would meet it
------------------

Doubling the latch PMOS area brings their term to 4.5 mV and the sum to 7.8 mV, but their gates
load OUTP and OUTN, which swing fully every clock: by estimate about 9 fF more on each output,
some 6 uW at 100 MHz against the 2.1 uW that the power row leaves at tt, and a slower decision. Standard PMOS
inputs would halve the pairs' terms, but they need about 0.2 V more gate drive and the tails
then leave saturation at ss_cold, where they keep only 4.7 mV today. A first stage with more gain
before the latch starts lowers the latch's term and its drift at once. The one way tried,
later-starting standard-threshold latch PMOS (for read noise, and again for drift), let the
first stage lose its gain before the latch engaged; no other way has been tried on this netlist.
The row stays in signoff/pending.
