Kickback on the floating held nodes
===================================

During evaluation each input pair's common source rises by several hundred millivolts, and the
gate-source capacitance of the input quads couples that step onto the gates. INP and INN float on
the hold and sampling capacitors, while RAMPP and RAMPN were driven through the ramp's 300 ohm
source and recovered within the evaluation. The two gates of a pair therefore moved by different
amounts, and with the pairs' transconductances unequal away from mid-scale the difference did
not cancel in the trim. The schematic whole-column runs at typical showed a gain error of about
1.5 % and an error of -3.4 mV at mid-scale.

Three changes were made:

* The comparator samples RAMPP and RAMPN in reset onto 520 fF MIM capacitors, so both gates of a
  pair float on similar loads and move alike.
* Each floating CDS bottom plate has 0.5 pF to VSS, which lowers the kick that reaches the top
  plate.
* The input devices are W=8, which halves the coupled charge. The higher offset sigma is taken
  by the trim.

After the change the fine-ramp error at typical is about +0.4 mV (schematic, whole column). The
sampled ramp adds the kT/C noise of two 520 fF capacitors, which the noise bench carries as its
own term.
