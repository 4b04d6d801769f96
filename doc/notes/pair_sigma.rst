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

Attempts
--------

Each was drawn with ``make layout`` (DRC, LVS and extraction pass), and run on the extraction:
the pairs bench over thirty samples at tt (pair 5), the column bench at tt and mid scale for
power, and the decision bench at ss_cold. Thirty samples still leave about +-13 % on a sigma.

.. list-table::
   :header-rows: 1

   * - Change
     - pair 5 sigma, 30 samples
     - Power at tt
     - Decision bench at ss_cold
   * - None (commit d3b4305)
     - 9.30 mV
     - 127.9 uW
     - 2.86 ns, memory 0.69 mV
   * - Latch PMOS W=6 (twice the area)
     - 6.75 mV
     - 129.6 uW
     - stopped: the trip after six high decisions lay more than 2 mV from the first trip
   * - Input and ramp units W=10
     - 7.43 mV
     - 133.6 uW (row missed)
     - 2.95 ns, memory 0.67 mV, tail margin 21.9 mV
   * - Both
     - 8.96 mV
     - 134.4 uW (row missed)
     - 2.94 ns, memory 0.66 mV

None was taken into the macro: the wider units miss the power row, and with the wider latch
PMOS the decision bench stops at ss_cold, so decision_time, decision_memory and tail_saturation
give no figure there (the bench's 2 mV fine window is the finding decision_window in
signoff/pending). The row stays in signoff/pending.
