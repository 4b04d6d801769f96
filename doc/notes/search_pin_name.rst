Half-step node joined to the SEARCH pin
=======================================

The trim cell buffered its SEARCH input onto an internal node called ``search``. SPICE names
ignore case, so that node was the SEARCH port itself. The second inverter of the buffer then
drove the pin, the two inverters formed a latch against the pin's standard-cell driver, and the
half-step element switched late or not at all.

The buffered node is now ``search_on``. The trim bench prints the offset shift of the half-step
element as a fraction of the bit-0 step (``half_step_lsb``), so a dead half step shows as a
figure near zero.
