Layout of the comparator and the trim array
===========================================

Both cells are drawn by ``layout/huacol_core.py`` (``make layout``), which writes
``build/layout/comparator.gds`` and ``build/layout/trim.gds``. The script reads the device list
(names, models, W, L and nets) from ``spice/comparator.spice`` and ``spice/trim.spice`` and places
each device by a placement table keyed by its name, so a resized device needs no edit. A device
that the table does not name is appended to the last row of its type, and the script says so. A
device split over several places (``XMP1/2``) is drawn once in total, which the script checks.
``make plot`` draws ``doc/layout.png`` from the two GDS files.

Drawing
-------

Every MOS is drawn with vertical poly fingers joined by a poly bar above the diffusion, a gate
contact at the left end of the bar, one li1 stripe on each source and drain, and its own body
tap where a run of devices on one well or on the substrate ends. A run longer than about 12 um
gets more taps, to stay within LU.2 and LU.3. All diffusions of a row end at one height, and
metal 1 lands only at the top end of each li1 stripe, which keeps the vertical metal short.

Above each row runs a channel of horizontal met2 tracks. Every contact rises on its own met1
stripe to the track of its net, and nets whose spans do not overlap share a track. A net that
appears in several channels is joined by a vertical met3 spine. Met1 runs only vertically, met2
only horizontally and met3 only vertically, so the wiring is DRC-clean by construction. Every port
is labelled on its met2 track in the cell's top. The two MIM hold capacitors sit side by side
above the comparator, each with its top plate (ramp_p, ramp_n) taken out on met4 and dropped to
met3 clear of the bottom plate.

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
     - 2 and 3
     - Input quad A (n-well on source_a), latch and reset devices, input quad B (n-well on
       source_b), hold capacitors above
   * - trim
     - 0 and 1
     - Control inverters, NMOS then PMOS
   * - trim
     - 2 to 5
     - Three switch groups each, in the order of the netlist (bit 0 to bit 5, then the half
       step)

The comparator measures 56.6 um by 77.5 um (4385 um2) and the trim array 72.8 um by 46.7 um
(3403 um2).

Matching
--------

Each input quad is two rows of four units (A B B A over B A A B), so the centroid of every input
falls on the quad's centre. A dummy unit of the same size stands at each row end, with its gate,
drain and source on the quad's well net, and LVS drops it as a shorted dummy. The latch pairs and
both reset pairs are split in halves and interdigitated across rows 2 and 3 (A B in one row, B A
in the other). The latch PMOS halves each sit in their own well, on D1 or D2.

D1 and D2, OUTP and OUTN, and ramp_p and ramp_n are routed as twins. Both members of a twin get
the same track span, the same free track on each side and spines of the same length side by
side. Their order in the channel alternates from row to row (between the two quad rows, and over
the four group rows of the trim array), so a neighbour that one member has in one channel the
other has in the next. The outputs take the lowest tracks, since each femtofarad on them costs
more time than on D1 and D2. The reset clock clkb runs on the track exactly between OUTP and
OUTN and its spine between theirs, because the latch is so sensitive to the clock's kick on its
outputs that 0.3 fF of difference (OUTN 2.28 fF against OUTP 1.98 fF to clkb) moved the trip
point by 5.4 mV (core bench, tt, no mismatch, extracted, run with the two values set equal for
comparison).

The trim array is built from the switch names, which end in a side (A to D) and a type (N or P)
after the name of their group, so a group needs no entry of its own. Each group is mirrored
about the line between its two members: the PMOS halves of the A and B transmission gates, their
NMOS halves, the member on side A, then the member on side C (if any) and the C and D gates in
mirror image. The NMOS halves sit next to the members, whose wells are on VSS, so that the
members' well needs no wide spacing from a well on VDD18. Both member nets of a group share one
track below the D1 and D2 tracks, so they have the same neighbours and short stripes. Where a
group has no member on side C (bits 3 to 5, whose C and D gates lead to an empty node), a ghost
of the side-A member stands in its place: its gate bar, contact and stripe, drawn without
diffusion, on the empty node. Without it the empty node carried 1.3 fF less wiring than the
swung node (2.70 against 3.96 fF), and the trim bench at tt read a gap of 2.9 bit-0 steps, with
the unit length of 0.045 um that the schematic then had. With it the gap reads 0.23 (trim bench,
tt, no mismatch, comparator and trim extracted).

What extraction adds
--------------------

The extracted netlists (``signoff extract signoff/comparator.toml comparator trim``, capacitance
only) load the nodes as follows. Figures are the sum of wiring capacitance to all other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Comparator (fF)
     - Trim (fF)
     - Estimate it replaces (fF)
   * - D1
     - 37.2
     - 85.2
     - 5 and 4
   * - D2
     - 37.1
     - 86.3
     - 5 and 4
   * - OUTP
     - 16.9
     -
     - 2
   * - OUTN
     - 17.0
     -
     - 2
   * - INP
     - 15.5
     -
     -
   * - INN
     - 15.3
     -
     -
   * - ramp_p
     - 64.9
     -
     - 5
   * - ramp_n
     - 65.2
     -
     - 5

Each member or empty node of the trim array carries a further 3.5 to 4.0 fF (large1 3.86,
small1 3.53, swing3 3.96, empty3 3.72 fF), which reaches D1 or D2 through its gates. The 0.33 fF
by which large1 exceeds small1 comes with the longer member.

The core bench (``signoff/comparator.toml``, no mismatch) gives the following, with the trim code
at mid scale. The schematic runs use the schematic without its wire estimates.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_ns, extracted
     - decision_ns, schematic
     - Trip from VCM, extracted (mV)
     - Trip from VCM, schematic (mV)
   * - tt
     - 2.74
     - 1.17
     - 6.9
     - 0.0
   * - ss_cold
     - 4.24
     - 1.79
     - 5.2
     - -0.3
   * - ff_hot
     - 2.07
     - 0.92
     - 8.8
     - -0.2

The row core_decision_time (at most 3.5 ns) is missed at ss_cold by 0.74 ns. The layout moves the
trip point by 6 to 9 mV, which the trim takes. Most of the loss is the trim array's wiring on D1
and D2. Its 96 transmission-gate halves each bring a source stripe to the D1 or D2 track, and
the four group rows carry those tracks over about 290 um. The macro's decision bench, which
times DOUT after the output latch, gives 3.01 ns at tt and 4.76 ns at ss_cold against its 3.5 ns
limit, and its trip memory reads 0.21 mV at both corners against 0.2 mV (decision bench, no
mismatch, comparator and trim extracted, the other blocks schematic).

The same load shrinks the trim steps, whose lever is the members' capacitance against the whole
of D1 and D2. The macro's trim bench at tt gives spans of 17.5 mV down and 17.6 mV up against
35.4 and 35.0 mV on the schematic, a bit-0 step of 0.82 mV against 1.36 mV, a gap of 0.23 bit-0
steps (0 on the schematic), a half step of 0.88 bit-0 steps (0.50) and a worst carry step of
-2.4 bit-0 steps (-0.51), from the trim bench at tt with no mismatch, the extracted runs with the
comparator and trim extracted and the other blocks schematic.

The same layout script drew the previous trim array (48 lone NMOS switches) with 34.5 fF on D1,
and the core bench then gave 2.87 ns at ss_cold and the macro's decision bench 3.73 ns. In an
earlier cut of that array, which gave 4.00 ns in the decision bench at ss_cold, taking the wiring
of OUTP and OUTN out of the netlist gave 3.21 ns, and taking out that of D1, D2 and the trim
members 2.91 ns. The outputs weigh about 0.033 ns per fF and the
D nodes about 0.013 ns per fF, so the comparator as sized needs more drive for loads of this size.

Decision time of the first cut
------------------------------

The runs in this section used the previous trim array. The first cut drew every net on its own
track across the whole channel, with metal 1 along the
full height of every stripe and the trim pairs in rows apart from their switches. Its extracted
D1 carried 99.6 fF of wiring in the comparator and 55.0 fF in the trim, OUTP 57.1 fF, and the
core bench gave 3.68 ns at ss_cold against 1.62 ns on the schematic (no mismatch, extracted). D1
and D2 differed by 6.3 fF in the comparator, and the trip point lay 12.6 mV below VCM at tt
against 1.1 mV above it on the schematic.

The wiring was cut in the order of its weight. Metal 1 now lands at the top of each stripe, the
devices of a row are aligned at the top, nets share tracks where their spans allow, the latch and
reset devices sit between the input quads so that D1, D2 and the outputs stay in the two quad
channels, and each trim pair sits with its switches so that its member nets stay local. VSS shield
tracks beside the twins were tried and dropped. They brought D1 to 42.3 fF in the comparator and
40.7 fF in the trim, and the core bench to 4.04 ns at ss_cold. The track pitch went from 0.7 to
0.46 um, which took 0.2 ns off at ss_cold and moved the trip point by about 1.5 mV. Narrower
gate contacts and gaps between devices took off another 0.2 ns, the member tracks below the D
tracks 0.13 ns, and the output tracks below the D tracks, with the comparator's stripes no longer
raised to the upper twin, 0.22 ns more, at the cost of about 4 mV of trip point.
