Drift with the drawn core
=========================

On the schematic the trimmed offset moved by at most 1.75 mV from 27 C to -20 and 85 C (drift
bench, CI run at 771ff30). With the comparator and trim array extracted it moves by up to
4.47 mV (ff_hot sample 1, 4 of 15 samples over the 3 mV row, drift bench, CI run at 87b1cab).

Over the 15 samples the offset reads -1.2 to +1.3 mV at 27 C, -4.7 to +0.1 mV at 85 C and +0.1
to +3.2 mV at -20 C, so most of the change has one sign whatever the mismatch, and a term of that
kind comes from the drawn core rather than from mismatch. The core bench also finds its trip at 2.6 mV from VCM at
tt, -0.9 mV at ss_cold and 5.8 mV at ff_hot (core bench, extracted, no mismatch), while the
schematic stays within 1.2 mV of VCM at every corner.

Cause and fix
-------------

Not found yet. The trim cancels the drawn core's offset at 27 C, and what of that offset
changes with temperature is left. The next step is to take the wiring of one group of nets
(D1 and D2, the pair sources, the ramp nodes) out of the extraction at a time and read the trip
at -20, 27 and 85 C, as was done for power (see the note on power with the drawn core). The row
drift stays in signoff/pending until then.
