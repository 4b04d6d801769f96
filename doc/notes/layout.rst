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
vertical met3 spine, which keeps clear only of the spines and capacitor legs that share its
channels, so that a spine between two channels stays near its own pins. A spine that passes the
latch tile keeps to the tile's ends, because over the tile it couples into OUTP and OUTN.
Twin nets (D1 and D2, ramp_p and ramp_n, INP and INN) get the same span, a free track on each
side, spines side by side, and an order that alternates from channel to channel. Nets with more stripes than any twin take the lowest tracks, so that their stripes cross
no twin, and among them the net with the most stripes goes lowest. The common sources of the
input quads are joined by an li1 rail under their row, and only one of their stripes rises to the
channel, the one at the inner end of each quad (next to the other quad).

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
     - Clock buffers, ramp PMOS switches in wells on RAMPP and RAMPN, then tail A, its switch and
       keeper, the keeper and switch of B and tail B, then the bias diode and its capacitor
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

The comparator measures 87.5 um by 86.7 um (7520 um2 as signoff measures it) and the trim array 64.7 um by 22.2 um
(1399 um2). The tail mirror at L=0.7, with each tail drawn in two halves of ten fingers of the
diode's 2.5 um (the placement names them ``XTAILA/2``), made the comparator 32 um wider than the
55.2 um of the pass before it.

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
member's gate drops to its line. Both member gates of a tile start at the lower of the two lines,
so the two nodes carry the same poly run and differ only by the width of their gates. An empty
node (bits 3 to 5) gets the same gate poly and contact as the member it stands against, ending
where that member's diffusion begins. Every gate is drawn at exactly its netlist length, with its
left edge on the grid.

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
output column shared. The PMOS halves sit in wells on D1 and D2, one well for each half, in the
order A B A B, and each half has its own well tap. The clocked NMOS (MA, RSTP, RSTN, MB) form a
chain of four gates on one diffusion (D1, OUTP, VSS, OUTN, D2), all on clkb, with a second chain at
the other end. The right half of the tile is the mirror image of the left half with the sides
exchanged (A for B, D1 for D2, OUTP for OUTN), so D1 and OUTP see exactly what D2 and OUTN see.
The earlier order A B B A was a plain mirror image, which puts each side's halves at one
centroid but gives the two sides different neighbours: the B halves met at the centre and the A
halves at the clocked chains. It carried 0.66 fF between D1 and OUTP against 0.51 fF between D2
and OUTN, and those 0.15 fF alone moved the trip by 1.7 mV (core bench, tt, extracted, a
diagnostic run with the two couplings set to their mean). The A B A B tile carries 0.60 and
0.57 fF. Each pair's two halves now lie one half-pitch (about 3 um) apart in centroid, which
random mismatch, not a gradient, dominates at that size.

OUTP and OUTN run on two met1 lines in the gap between NMOS and PMOS and swap places at the
centre, so each output spends half its length next to the NMOS and half next to the PMOS. Before
the swap the two polarities of the core bench decided in 2.69 and 2.85 ns, after it in 2.82 and
2.80 ns (ss_cold, extracted, no mismatch). The outputs never enter a channel and are labelled on
their lines. D1, D2 and VSS rise to the channel above. The clocked chains' gate bars lie at
the bottom of the tile, so clkb drops from each bar on a short met3 leg to the channel below.

Matching
--------

Each input quad is two rows of four units (A B B A over B A A B), so the centroid of every input
falls on the quad's centre. A dummy unit of the same size stands at each row end, with its gate,
drain and source on the quad's well net, and LVS drops it as a shorted dummy. The trim pairs sit
side by side in their tile, and the two member nodes of a tile have the same gate run.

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
     - 22.00
     - 14.76
   * - D2
     - 22.22
     - 14.58
   * - OUTP
     - 5.04
     -
   * - OUTN
     - 5.01
     -
   * - INP
     - 14.27
     -
   * - INN
     - 14.11
     -
   * - ramp_p
     - 53.06
     -
   * - ramp_n
     - 53.12
     -
   * - clkb
     - 21.08
     -
   * - clkd
     - 11.95
     -
   * - clke
     - 8.81
     -
   * - source_a
     - 71.43
     -
   * - source_b
     - 69.62
     -
   * - tail_a
     - 13.02
     -
   * - tail_b
     - 12.93
     -

OUTP and OUTN see clkb through 0.059 and 0.070 fF. Of each common source, 45 to 46 fF is a
single capacitance to VSS, which includes its quad's n-well.

The step of a trim bit is the difference between its two member nodes, so wiring that one node
carries and the other does not adds to that bit. The table gives the large (or swung) node against
the small (or empty) one, as a mean over the tiles of the bit.

.. list-table::
   :header-rows: 1

   * - Bit
     - Lengths (um)
     - Large or swung (fF)
     - Small or empty (fF)
     - Difference (fF)
   * - 0
     - 0.555 and 0.5
     - 2.064
     - 2.028
     - 0.035
   * - half step
     - 0.555 and 0.5
     - 2.080
     - 2.054
     - 0.026
   * - 1
     - 0.72 and 0.5
     - 2.156
     - 2.069
     - 0.087
   * - 2
     - 0.94 and 0.5
     - 2.251
     - 2.075
     - 0.176
   * - 3
     - 0.87, empty
     - 2.227
     - 2.123
     - 0.104
   * - 4
     - 0.87, empty
     - 2.187
     - 2.092
     - 0.095
   * - 5
     - 0.87, empty
     - 2.175
     - 2.075
     - 0.100

The pairs differ by 0.4 fF per um of length difference, which comes with the wider gate poly.
A swung member and its empty node differ by 0.056 fF in a tile that stands between two tiles.
The rest, up to 0.14 fF, is found in tiles beside a tap column, where one node faces the tap and
the other the next tile's member.

Decision time
-------------

The core bench (``signoff/comparator.toml``, no mismatch) gives the following with the trim code
at mid scale (per-bench runs of commit d3b4305 with the core bench at reltol=1e-5).

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns, extracted
     - decision_ns, schematic
     - Trip from VCM, extracted (mV)
     - Trip from VCM, schematic (mV)
   * - tt
     - 1.77
     - 1.29
     - -1.5
     - -2.1
   * - ss_cold
     - 2.39
     - 1.68
     - -1.7
     - -1.9
   * - ff_hot
     - 1.55
     - 1.16
     - -1.4
     - -2.1

At the configuration's reltol=1e-4 the bench's bisection scattered the trip by up to 3.6 mV
between runs that differed only in the levels tried (tt, extracted: -5.1 mV at 1e-4 against
-1.5 mV at 1e-5 on one netlist), so the decision was timed up to 3.6 mV off the intended 1 mV
overdrive, and the trips of 2.6, -0.9 and 5.8 mV that earlier passes printed were partly that
scatter. The bench now bisects and times at reltol=1e-5.

The row core_decision_time (at most 3.5 ns) is met at ss_cold. On earlier netlists the extracted core read 3.29 ns at ss_cold, and the
layout before the clock and source changes gave 3.44 ns and a trip of 3.4 mV on the same
netlist (core bench, ss_cold, extracted, no mismatch), and 2.82 ns on the netlist before its
bias and keeper changes. The figures of the rest of this section come from those earlier
states. In a diagnostic run of the ss_cold deck with the wiring of D1, D2, OUTP and OUTN taken out of both extracted netlists, the decision took 2.20 ns instead of 2.77 ns, and with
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
mismatch) gives spans of 37.2 mV down and 36.4 mV up, a bit-0 step of 1.38 mV against an average
step of 1.17 mV, steps of 2.83, 5.10 and 9.31 mV for bits 1 to 3, a gap of 0.05 bit-0 steps, a
half step of 0.46 bit-0 steps and a worst carry step of -0.37 bit-0 steps (into bit 3). The trim
bench at the other corners was not run on this layout.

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
#. The latch tile drawn A B A B with its right half the left half's mirror image with the sides
   exchanged, each half in its own well. D1 to OUTP 0.60 and D2 to OUTN 0.57 fF (from 0.66 and
   0.51), but D1 21.84 and D2 22.81 fF, because D2's stripes in the latch channel climbed three
   tracks further, to the upper twin track.
#. The stripes of both twins in a channel carried up to the higher of their two tracks, so each
   twin carries the same first metal and crosses the other's track. D1 23.31 and D2 23.86 fF,
   with equal area and perimeter on every layer in Magic's node table; the rest of the
   difference is what lies under the two spines. The core bench's trip at tt moved from 1.34,
   1.79 and 2.26 mV at -20, 27 and 85 C to -1.73, -1.53 and -1.32 mV, against -2.02, -2.08 and
   -2.08 mV on the schematic (core bench at reltol=1e-5, no mismatch).

The trim member nodes were balanced in these steps.

#. Each member gate started at its own join line, so the large node's gate ran 0.55 um further
   than the small node's. The large node carried 0.13 fF more at bit 0 and the half step,
   0.19 fF at bit 1 and 0.28 fF at bit 2, a constant of about 0.10 fF on top of 0.4 fF per um
   of length difference. The trim bench at tt gave a bit-0 step of 2.1 mV against an average
   step of 1.19 mV.
#. Both gates from the lower line, the bit-0 and half-step members drawn at exactly 0.555 um
   instead of 0.56 um. The pairs then differ by 0.031, 0.089, 0.176 and 0.026 fF, but an empty
   node with the full gate poly carried 0.07 fF more than its swung member, because the empty
   node's poly over the missing diffusion counts as wiring.
#. The empty node's poly ending where the member's diffusion begins, so a swung node carries
   0.06 to 0.14 fF more than its empty node (kept). The trim bench at tt gives a bit-0 step of
   1.38 mV against an average of 1.17 mV and a worst carry of -0.37 bit-0 steps.

The comparator's clock and common-source wiring went through these steps. The clock sum is
clkb, clkd and clke together, 61.09 fF at the start, with source_a at 73.7 and source_b at
66.7 fF.

#. Spines kept clear only of what shares their channels. The clkd and clke spines moved from
   29.7 and 34.7 um to beside their pins and the clock sum fell to 50.36 fF, but the clkb spine
   then crossed the latch tile, OUTP and OUTN rose to 5.14 and 5.12 fF and clkb coupled 0.16 fF
   into each.
#. Each spine at the place that needs the least met2. D1 and D2 rose to 22.63 and 22.85 fF, so
   it was dropped. A second try after step 7 put the common-source spines at 27.6 and 28.6 um
   and raised source_a and source_b to 71.4 and 66.5 fF, and was dropped as well.
#. Spines that pass the latch tile kept to its ends. Clock sum 48.42 fF, OUTP 5.07 and
   OUTN 5.05 fF.
#. Tail A, its switch and keeper, then the keeper, switch and tail of B, moved next to the ramp
   switches, with the bias diode after them. clkb 25.34 fF, source_a 68.86 and source_b
   62.93 fF, but D1 22.63 and D2 22.75 fF.
#. The common-source riser of each quad at its inner end. D1 22.37 and D2 22.46 fF,
   source_a 68.33 and source_b 65.28 fF.
#. The net with the most stripes on the lowest track. Clock sum 45.15 fF.
#. The clocked chains' clkb taken down to the channel below the latch tile instead of up
   through it. clkb 18.96 fF, clock sum 39.72 fF, D1 22.15 and D2 22.37 fF, and the reset
   clock's coupling into OUTP and OUTN 0.059 and 0.070 fF (kept).
#. The clock buffers between the ramp switches. The ramp switches' gate contacts are at their
   left ends, so the clock sum rose to 40.46 fF and ramp_p and ramp_n to 54.3 and 54.9 fF, and it
   was dropped.
