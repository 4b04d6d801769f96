Ramp sampling switch too weak near VCM
======================================

The comparator samples RAMPP and RAMPN onto 520 fF capacitors while CLK is low. The first switch
was a W=0.84 CMOS pair with the PMOS well on VDD18.

Failure
-------

Near 0.9 V the NMOS keeps little gate drive after body effect, and the PMOS, with its well
0.8 V above its source, is nearly off. A schematic deck of the switch alone gave an on-resistance
at 0.9 V of 12.8 kohm at tt, 208 kohm at ss_cold and 3.7 kohm at ff_hot. The ramp stepped 2.5 ns
before CLK rose, so the held ramp lagged the pin by several LSB, and the lag carried a memory of
earlier decisions. The whole-column schematic run at ss_cold read +10.3 LSB at 10 % of full
scale, the decision bench could not find a trip point that held for the timed clock, and the
trim bench saw the previous code's level on the first decision of each pair.

Fix
---

* The NMOS is an lvt device, and the PMOS sits in its own well on the ramp pin, so it has no body
  effect. Both are W=8. At W=4 the held ramp still kept about 14 % of each step at ss_cold after
  the 5 ns reset, and the decision bench found trip points 3.3 mV apart after six low and after
  six high decisions. At W=8 they lie 0.7 mV apart.
* The ramp steps just after CLK falls, which the row timing allows, so the switch has the whole
  5 ns reset to settle.
* Dummies take back the channel charge that a wider switch leaves on the held ramp. That charge
  falls as the ramp level rises, so without dummies it gave a gain error. The switch opens fast
  against the 0.5 pF hold, so most of its charge lands there, and the NMOS dummies had to be full
  size, not the half size that an even split would need.

The table gives the trip error at 90 % of full scale, which is the fine-ramp trip point minus the
held differential, from whole-column schematic runs at level 0.9 with the ramp replaced by a
0.1 mV staircase around the held level (benches/fine_trip.py).

.. list-table::
   :header-rows: 1

   * - Switch
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - W=4 switches, no dummies
     - -3.87
     - -5.44
     -
   * - W=4 switches, W=2 NMOS dummies
     - -1.27
     - -3.19
     -
   * - W=4 switches, W=3 NMOS dummies
     - -0.33
     - -2.23
     - -0.73
   * - W=4 switches, W=4 NMOS dummies
     - +0.38
     - -1.33
     - -0.43
   * - W=8 switches, W=8 NMOS dummies (adopted at the first landing)
     - +0.27
     - -0.92
     -

The NMOS switches and their dummies were widened to W=16 for a while, because the W=8 switch
still left the held ramp 0.36 mV short of a 10.6 mV step at ss_cold, which the decision bench
read as memory of the last decision (see the note on that memory). W=16 moved the 90 % code at
ff_hot to -1.77 LSB, against +0.22 LSB with W=8 (column bench, ff_hot, level 0.9, schematic), so
the switches and dummies are W=8 again. The code errors at 10, 50 and 90 % of full scale are in
the README.
