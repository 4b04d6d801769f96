Power with the drawn comparator
===============================

The comparator's first-stage nodes, its outputs, its pair sources and its clock nets are charged
and discharged on every clock of the search and the ramp, so every femtofarad that the drawn
wiring adds to them is paid in the power row (at most 130 uW at tt). The figures below come from
the column bench at tt and level 0.5, with the comparator and trim array extracted (capacitance
only) and the other blocks schematic, unless a line says otherwise.

Failure
-------

The first drawn core put about 120 fF of wiring on each of D1 and D2, and the column read 179 uW.
After the first redraw (D1 and D2 at 22 fF in the comparator and 15 fF in the trim array, outputs
at 5 fF) the column still read 145.2 uW. Removing one group of nets' wiring at a time from the
extracted netlist showed where it went:

.. list-table::
   :header-rows: 1

   * - Wiring removed
     - Power (uW)
   * - None
     - 145.2
   * - clkb, clkd, clke and CLK (61 fF in all)
     - 132.9
   * - source_a, source_b, tail_a and tail_b (161 fF)
     - 136.1
   * - D1, D2, OUTP and OUTN
     - 138.5
   * - ramp_p, ramp_n, RAMPP and RAMPN
     - 141.5

The pair sources swing by about 0.6 V on every clock, and about 45 fF of each is the quad's well
against the substrate, which the schematic does not model.

Fixes
-----

.. list-table::
   :header-rows: 1

   * - Change
     - Power (uW)
   * - Tail switches W=10 instead of 20 (a schematic run of the core clocked without rest showed
       the clock buffers' share fall from 35.9 to 28.9 uW)
     - before the redraw
   * - Keepers at minimum size instead of 2 uA each
     - 141.6
   * - Bias branch at 5 uA instead of 10 uA, with its diode at W=2.5 and the tails in fingers of
       that width
     - 133.4
   * - Second layout pass: clock wiring 61 to 40 fF, trim pairs balanced
     - 127.8
   * - Tail mirror at L=0.7 (see below), drawn wider
     - 127.6

The bias branch at 5 uA first used a W=2.5 diode against tails drawn in fingers of 5 um. Those
tails carried 16 times the diode's current at ss_cold and 23 times at ff_hot instead of 20, and
the decision bench at ss_cold read 3.73 ns (limit 3.5 ns). Drawn in fingers of 2.5 um, they gave
3.16 ns. The diode's threshold sigma was then 11.6 mV against 8.2 mV at W=5, undoing the fix of
the design review's finding R3.8, so the diode and the tails went to L=0.7, which gives the
diode its former area. The decision bench at ss_cold then read 2.85 ns with 80.7 uA in each
tail, and the tail's margin over its saturation voltage at ss_cold fell to 4 mV.
