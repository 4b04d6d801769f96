Tail bias pumped by the tail-gate clock
=======================================

The first comparator switched each tail by swinging its gate between VDD18 and the bias level.
A cancel capacitor, emptied to VSS in reset, shared its charge with the tail gates at evaluation
so that TBIAS had little charge to supply.

Failure
-------

A charge share lands at a fixed fraction of VDD18, while the bias level sits at VDD18 less the
gate-source voltage of a 2 uA diode, which moves with the corner. The schematic decision bench
showed the gap at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - TBIAS at rest (V)
     - Tail gate in evaluation (V)
     - Tail A current (uA)
   * - tt
     - 1.349
     - 1.303 to 1.338
     - 145 at the start
   * - ss_cold
     - 1.080
     - 1.159 to 1.179
     - 18 to 21
   * - ff_hot
     - 1.626
     - 1.486 to 1.552
     - 275 at the start

At ss_cold the residual charge lifted TBIAS by 70 to 90 mV, so each tail ran at a fifth of its
100 uA. The first-stage nodes then reached only 0.75 V in the 4.9 ns evaluation, the latch never
resolved a 1 mV input, and DOUT stayed low. The test-mode search read six low decisions and kept
trim code 0 in the whole-column run at ss_cold.

Fix
---

The tail gates now stay on TBIAS, and a clocked PMOS switch (W=20, L=0.15) below each tail closes
for evaluation. Only the tail drain moves with the clock, and its coupling through the gate-drain
overlap returns within each cycle. With the same 2 uA diode the tail carries 104 uA at the start
of evaluation at ss_cold and TBIAS stays within 16 mV of its rest level. The non-overlap logic and
the cancel capacitor were removed.

After the fix the whole-column schematic run at mid-scale kept trim code 31 at every corner, with
code errors of +0.21 LSB (tt), +0.46 LSB (ss_cold) and +0.48 LSB (ff_hot).

The bias branch was later widened to a W=5 diode at 10 uA for matching (design review, R3.8).
The tail bench now reads a change of the tail current below 0.06 % from the last search clock to
the last ramp clock at every corner.
