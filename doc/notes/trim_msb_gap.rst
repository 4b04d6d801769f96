Gap in the trim at the top bits
===============================

The trim pairs first took 2^k delta widths for bit k, on the assumption that each step scales
with the width difference.

Failure
-------

The trim bench on the schematic measured the upper bits too large against the bits below them. At typical, bit 5
moved the trip by 35.2 mV against 32.1 mV for bits 0 to 4 together, and bit 4 by 16.9 mV against
15.2 mV, with a bit-0 step of 1.07 mV. No code reaches the offsets that fall in such a gap. The
sign-only search then ends on the nearest code on the side of its first decision, which can be
several steps away. In the schematic offset bench at ss_cold, seed 2 ended on code 31 with -4.5 mV, and runs with
the code held showed the comparator deciding one way at code 31 and the other way at code 32, so
the offsets between those two codes, at least 4.5 mV wide, were out of reach. The same trim bench at ss_cold gave bits 0 to 4 a sum of only
22.7 mV, below the specification's 24 mV span.

Fix
---

The delta grows from 0.035 to 0.04 um, which restores the span at ss_cold, and bits 4 and 5 take
15 and 27 deltas in place of 16 and 32. In the schematic trim bench bit 5 then lies 1.2 and 1.5
bit-0 steps below the sum of the lower bits at tt and ff_hot, where codes overlap and the search
tolerates a mismatch of that size, and 0.6 of a step above it at ss_cold, which leaves no gap at
the nominal point but no margin either. The own row trim_gap reads 0 at every corner. Seed 2 of
the offset bench at ss_cold now ends at -0.93 mV. The
half-step elements take half a delta (0.02 um), which also puts every width on the 5 nm grid.
