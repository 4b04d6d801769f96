Memory of the last decision
===========================

The trim search makes six decisions that alternate, while a conversion, and the sweep of the
offset bench, reach the trip point after a long run of low decisions. A comparator whose trip
point depends on its last decisions therefore finds a code in test mode that is not the best one
for conversion.

Failure
-------

The decision bench, run on the schematic, bisects the trip point once after six low decisions and once after six high
ones. With the first ramp switch of W=4 the two lay 3.3 mV apart at ss_cold, mostly because the
held ramp kept part of each earlier level (see the note on the ramp switch). With W=8 switches
they still lay 0.6 mV apart at tt, and the offset bench at tt gave -2.15 mV for seed 1, whose
search ended two codes away from the sweep's best code.

The held inputs float on the CDS capacitors, and the gate capacitance of the input quads couples
them to their pair's common source. In reset that source rests at a level that depends on how
the last evaluation ended, so the held inputs can carry the last decision into the next one. The
ramp-side gates cannot, because they are sampled afresh in every reset.

Attempt
-------

A CMOS switch joined the two tail sources in reset, so that both rested alike. The decision bench
at tt then found the two trip points 0.12 mV apart, but the offset bench over ten seeds got worse
at tt and at ss_cold (-1.81 and -4.82 mV at worst, against -2.15 and -1.14 mV without it), and
the codes found moved about six steps lower. The switch was removed. The residual offsets are
listed as open in ``signoff/pending``.
