Benches that disagreed with the macro
=====================================

Two benches failed for reasons of their own rather than the circuit's. Each would have let a
row read wrong or not at all.

Drift decks and capitals in the path
------------------------------------

The drift bench writes its own decks, and named the trim-search image by its absolute path.
ngspice folds the netlist to lower case, so in a checkout whose path held capitals d_cosim found
no image, the search never ran, and the sweep found no trip point. The deck now names
``./trim_search.vvp``, a link that the bench makes in each run folder.

Trim bench bias and ramp level
------------------------------

The trim bench fed TBIAS from a private 2 uA mirror, so once the bias branch of the column sink
went to 10 uA the bench ran the tails at a fifth of their current. It also set each prior
decision with RAMPP 100 mV above VCM, which starves pair A at ss_cold. In the schematic run at
ss_cold, OUTP and OUTN were still at 0.19 and 0.49 V when DOUT was read 4.5 ns after the edge,
and no figure was printed. Both faults were mended together, so their shares were not
separated: the bench now takes TBIAS from the column_sink cell, and the prior lies below the
trip point, inside the ramp's range of 0.4 to 0.9 V.
