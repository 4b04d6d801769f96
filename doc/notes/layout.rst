Layout of the comparator and the trim array
===========================================

Both cells are drawn by ``layout/huacol_core.py`` (``make layout``), which writes
``build/layout/comparator.gds`` and ``build/layout/trim.gds``. The script reads the device list
(names, models, W, L and nets) from ``spice/comparator.spice`` and ``spice/trim.spice``, so a
resized device needs no edit. LVS compares each cell with its schematic as it stands, because the
schematics no longer carry wire estimates. ``make plot`` draws ``doc/layout.png`` from the two GDS
files.

Drawing
-------

Most devices are drawn in rows. A MOS gets vertical poly fingers joined by a bar above the
diffusion, a gate contact at the left end of the bar, one li1 stripe on each source and drain,
and a body tap where a run of devices on one well ends or has grown past 12 um (LU.2 and LU.3).
All diffusions of a row end at one height and metal 1 lands at the top end of each stripe.

Above each row runs a channel of horizontal met2 tracks, 0.14 um wide on a 0.46 um pitch with a
landing pad at each via. Every contact rises on its own met1 stripe to the track of its net, and
nets whose spans do not overlap share a track. A net found in several channels is joined by a
vertical met3 spine. Twin nets (D1 and D2, ramp_p and ramp_n, INP and INN) get the same span, a
free track on each side, spines side by side, and an order that alternates from channel to
channel. Nets with more stripes than any twin take the lowest tracks, so that their stripes cross
no twin. The common sources of the input quads are joined by an li1 rail under their row, and
only one of their stripes rises to the channel.

Two blocks do not fit this pattern and are drawn as tiles with their own wiring, the latch and
the trim switches. Both are described below.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Contents
   * - comparator
     - 0 (NMOS)
     - Clock buffers, ramp switches and their dummies
   * - comparator
     - 1 (PMOS)
     - Clock buffers, ramp PMOS switches in wells on RAMPP and RAMPN, bias diode, tails, tail
       switches, source keepers
   * - comparator
     - 2
     - Latch tile
   * - comparator
     - 3 and 4
     - Input quad A (n-well on source_a) beside input quad B (n-well on source_b), hold
       capacitors above
   * - trim
     - 0
     - Switch tiles over the D1 and D2 buses, members above them
   * - trim
     - 1 and 2
     - Control inverters, NMOS then PMOS

The comparator measures 55.2 um by 88.0 um (4807 um2) and the trim array 64.7 um by 22.2 um
(1399 um2).

Trim switch tiles
-----------------

Each group of eight switches and its members is one tile, and the twelve tiles stand in one row
with four tap columns among them. A tile holds two stacks, one for each D node. In a stack
the NMOS pair sits below and the PMOS pair above, and each pair shares its D diffusion, so a D
node gets one diffusion and one stripe for every two switch halves. The three columns of a stack
(left member, D node, right member) each stay on one net from the NMOS to the PMOS.

The gates are cut between the rows and joined by four poly bars in the gap, the inner pair of each
row and the outer pair. The bars land on four met1 lines that run along the tiles of one bit, and
a met2 riser at each end of the run joins bit and bit_n to the channel above. The left member's
columns are joined on one met1 line above the PMOS and the right member's on another, and each
member's gate drops to its line. An empty node (bits 3 to 5) gets the same gate poly and contact
as the member it stands against, without diffusion.

D1 and D2 run once along the whole row on two met1 buses below the NMOS, 0.14 um wide on centres
1.1 um apart. The D1 columns cross the D2 bus to reach theirs. The D2 columns run 0.6 um past their bus,
because without it D2 carried 0.4 fF less than D1 (14.83 against 15.24 fF).

The tile needs one W, L and model for every NMOS switch and the same for every PMOS switch. If you
give the switches of one type different sizes, the script stops. With PMOS switches longer than the NMOS ones, the columns are spaced
for the PMOS and the shorter NMOS gates sit next to the D column, which keeps the D diffusion at
its minimum.

Latch tile
----------

The cross-coupled pair is drawn as four inverter halves, PMOS over NMOS on one gate, with the
output column shared. The PMOS halves sit in wells on D1 and D2 (A B B A, with the two B halves in
one well), and each half has its own well tap. The clocked NMOS (MA, RSTP, RSTN, MB) form a chain of four
gates on one diffusion (D1, OUTP, VSS, OUTN, D2), all on clkb, and a mirror image of the chain
stands at the other end. Every half has its mirror image across the tile's centre, so each pair
is common-centroid.

OUTP and OUTN run on two met1 lines in the gap between NMOS and PMOS and swap places at the
centre, so each output spends half its length next to the NMOS and half next to the PMOS. Before
the swap the two polarities of the core bench decided in 2.69 and 2.85 ns, after it in 2.82 and
2.80 ns (ss_cold, extracted, no mismatch). The outputs never enter a channel and are labelled on
their lines. Only D1, D2, clkb and VSS rise to the channel above.

Matching
--------

Each input quad is two rows of four units (A B B A over B A A B), so the centroid of every input
falls on the quad's centre. A dummy unit of the same size stands at each row end, with its gate,
drain and source on the quad's well net, and LVS drops it as a shorted dummy. The trim pairs sit
side by side in their tile, and the two member nodes of a tile have mirror-image wiring.

What extraction adds
--------------------

The figures below come from ``signoff extract signoff/comparator.toml comparator trim``
(capacitance only). Each is the sum of wiring capacitance to all other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Comparator (fF)
     - Trim (fF)
   * - D1
     - 22.36
     - 14.76
   * - D2
     - 22.59
     - 14.56
   * - OUTP
     - 5.10
     -
   * - OUTN
     - 5.08
     -
   * - INP
     - 14.42
     -
   * - INN
     - 13.91
     -
   * - ramp_p
     - 53.48
     -
   * - ramp_n
     - 53.14
     -

Each member node of the trim array carries 1.9 to 2.3 fF (large1 2.15, small1 1.96, large2 2.24,
small2 1.96, swing3 2.21, empty3 2.14 fF). A longer member carries more, through its longer gate
poly. OUTP and OUTN see clkb through 0.11 fF each. The common sources carry 73.7 fF (source_a) and
66.7 fF (source_b).

Decision time
-------------

The core bench (``signoff/comparator.toml``, no mismatch) gives the following with the trim code
at mid scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns, extracted
     - decision_ns, schematic
     - Trip from VCM, extracted (mV)
     - Trip from VCM, schematic (mV)
   * - tt
     - 1.79
     - 1.13
     - 4.7
     - -0.8
   * - ss_cold
     - 2.82
     - 1.82
     - 4.0
     - -0.6
   * - ff_hot
     - 1.43
     - 0.91
     - 4.5
     - -1.3

The row core_decision_time (at most 3.5 ns) is met at ss_cold. Most of the remaining loss is
still on D1 and D2. In a diagnostic run of the ss_cold deck with the wiring of D1, D2, OUTP and
OUTN taken out of both extracted netlists, the decision took 2.20 ns instead of 2.77 ns, and with
all comparator wiring taken out 2.01 ns (an earlier state of this layout, D1 at 26.4 fF in the
comparator). The macro's decision bench at ss_cold (comparator and trim extracted, the other blocks
schematic, no mismatch) gives 3.27 ns and a trip memory of 0.94 mV, against 2.20 ns and 0.27 mV on
the schematic, so the row decision_memory (at most 0.2 mV) is missed. With the trim schematic and
the comparator extracted the memory reads the same 0.94 mV. A diagnostic run of that deck without
the comparator's wiring capacitors gives 0.52 mV, and one without only the couplings between D1,
D2, OUTP, OUTN and the held nodes 0.91 mV, so the memory comes from the comparator's wiring at
large and from its drawn junctions, not from the couplings onto the held nodes. The previous
comparator arrangement, with the latch halves between the quads, drawn with the same tracks and
trim tiles, gives 3.79 ns and 1.22 mV in the same bench.

The macro's trim bench at tt (comparator and trim extracted, the other blocks schematic, no
mismatch) gives spans of 37.1 mV down and 37.7 mV up, a bit-0 step of 1.19 mV, a gap of 0 bit-0
steps, a half step of 0.45 bit-0 steps and a worst carry step of -0.95 bit-0 steps. The trim bench
at the other corners was not run on this layout.

Layout history
--------------

All wiring figures below are from the capacitance-only extraction, and the bench figures from
the core bench with no mismatch and both cells extracted.

The first cut drew every net on its own track across the whole channel, with the trim pairs in
rows apart from their switches. Its D1 carried 99.6 fF in the comparator and 55.0 fF in the
trim, OUTP 57.1 fF, and the core bench gave 3.68 ns at ss_cold. Shared tracks, metal 1 landing at
the top of each stripe, the latch between the quads and narrower tracks brought the comparator to
37.2 fF on D1 and 16.9 fF on OUTP. The trim array with transmission gates, still drawn in four
rows of separate devices, carried 85.2 fF on D1.

The switch tiles replaced those rows as follows.

#. Both buses below the NMOS, 0.47 um apart, with the D2 columns carried down to the D1 bus.
   D1 15.75 and D2 15.96 fF in the trim, 4.4 fF of it between D1 and D2. The core bench gave
   2.68 ns at ss_cold.
#. D1 below the NMOS and D2 above the PMOS. D1 13.32 and D2 16.92 fF, dropped, because the member
   columns and the bit risers cross the upper bus only.
#. Both buses below, the D2 columns ending at their bus, with bus pitch and D2 overrun swept.
   A pitch of 0.75 um without overrun gave 15.24 and 14.83 fF, 1.1 um without overrun 14.79 and
   14.08 fF, 1.1 um with 0.6 um of overrun 14.89 and 14.71 fF (kept), 1.5 um with 0.6 um 14.86
   and 14.33 fF, and 2.0 um with 1.2 um 15.19 and 14.76 fF.
#. Buses 0.14 um instead of 0.23 um wide, 14.63 and 14.38 fF.
#. Lvt switches with 0.35 um PMOS gates in the schematic, columns spaced for the PMOS, 14.76 and
   14.56 fF.

The comparator's latch and routing went through these steps.

#. The whole latch in one row between the quads, interdigitated A B B A. OUTP 11.44 and OUTN
   14.98 fF, dropped for the imbalance, which comes from the upper output's longer stripes.
#. clkb no longer between OUTP and OUTN. OUTP 15.60 and OUTN 15.64 fF, but clkb coupled 1.32 and
   1.67 fF into them, so it was dropped.
#. The latch in one row below the quads, with the quads side by side. D1 31.89 fF, OUTP 11.85
   and OUTN 15.35 fF, dropped for the same imbalance as step 1.
#. The latch in two rows below the quads. D1 35.42 and OUTP 16.10 fF.
#. The latch tile. OUTP 4.95 and OUTN 4.92 fF, D1 26.99 and D2 27.23 fF. INP and INN then read
   18.20 and 12.59 fF, and as twins 20.64 and 20.39 fF.
#. Nets with many stripes below the twins. D1 26.38 and D2 26.65 fF.
#. Tracks 0.2 um wide with landing pads. D1 25.34 and D2 25.54 fF.
#. The li1 rail under each quad row for its common source. D1 22.87 and D2 23.10 fF, and
   source_a from 102.4 to 74.4 fF.
#. Tracks 0.14 um wide. D1 22.37 and D2 22.56 fF.
#. The output lines swapped at the centre of the latch tile, OUTP 5.10 and OUTN 5.08 fF.
