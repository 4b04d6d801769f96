Drift with the drawn core
=========================

The row drift (at most 3 mV) takes the trim code that the search finds at 27 C and reads the
offset again at -20 and 85 C. On the schematic the trimmed offset moved by at most 1.75 mV (drift
bench, CI run at 771ff30). With the comparator and trim array extracted it moves by up to
4.47 mV (ff_hot sample 1, CI run at 87b1cab) and, with the latch tile of commit d3b4305, by up
to 4.27 mV (ff_hot sample 3, code 40; ff_hot sample 4, code 22, reads 4.04 mV; per-bench run of
that commit). The row is missed.

What the drift follows
----------------------

Over the fifteen samples of the d3b4305 run the offset at 85 C moves against the trim code's
distance from mid scale, by about 0.4 mV per code at every corner: at ff_hot codes 28, 29, 40, 22
and 32 give changes of +2.60, +0.05, -4.27, +4.04 and +0.06 mV from 27 to 85 C, and at tt codes
28, 29, 38, 24 and 31 give +1.46, -0.33, -2.74, +2.87 and -0.90 mV. A sample whose untrimmed
offset needs more than about seven codes misses the row. So the drift grows with the offset that
the trim has to take, and the question is which part of that offset changes with temperature.

Three diagnostic runs of the core bench (comparator and trim array alone, no mismatch, trip at
reltol=1e-5, tt process at -20, 27 and 85 C) answer it.

* The trim lever hardly moves: codes 24, 32 and 40 move the trip by 9.55, 9.67 and 9.06 mV per
  eight codes at -20, 27 and 85 C (extracted).
* An input's threshold moves the trip by the same amount at every temperature: 10 mV in series
  with the gate of one of the four INP units moves it by 2.40, 2.44 and 2.44 mV (schematic).
* The latch's thresholds are divided by a first-stage gain that falls with temperature: 10 mV on
  the gate of latch PMOS MP1 moves the trip by 3.38, 4.18 and 5.29 mV, and 10 mV on latch NMOS
  MN1 by 0.33, 0.59 and 1.04 mV (schematic). 10 mV on tail A's gate moves it by 0.88, 0.70 and
  0.55 mV.

The latch PMOS take their sources from D1 and D2, so a latch threshold competes with the
first-stage difference when D1 and D2 have risen to the PMOS threshold. That gain is about the
PMOS threshold over the input pairs' I/gm, and both fall with temperature, so a latch PMOS
mismatch is seen at the input with a gain of 0.34 at -20 C, 0.42 at 27 C and 0.53 at 85 C. With
W=3, L=0.35 lvt latch PMOS the latch is a large part of the untrimmed offset, and the trim,
whose lever stays flat, cancels it only at 27 C. A latch PMOS mismatch of 20 mV, trimmed at 27 C,
leaves about 2.2 mV at 85 C.

The drawn core's own term
-------------------------

The extraction also added a systematic trip with its own temperature term. On the core bench at
tt the trip read -2.02, -2.08 and -2.08 mV on the schematic, -2.29, -2.33 and -2.28 mV with the
extracted devices but none of the wiring capacitance, and 1.34, 1.79 and 2.26 mV with the whole
extraction of commit 87b1cab. Taking the wiring out group by group traced most of it to the
latch tile's outputs: D1 coupled 0.66 fF into OUTP where D2 coupled 0.51 fF into OUTN, and
setting both to their mean moved the trip by 1.7 mV. The latch tile is now drawn so that its
right half is the left half's mirror image with the sides exchanged, and the twins' stripes reach
one height (see the layout note); the trip now reads -1.73, -1.53 and -1.32 mV, a temperature term
of 0.4 mV against 0.9 mV before.

An earlier version of this note read the one-signed drift of the 87b1cab run (its codes lay
between 33 and 46 in all fifteen samples) as a term of the drawn core. That reading
compared samples by number across netlists. The mismatch draws are dealt to the devices in
netlist order, which the extraction changes: the same seeds gave codes 44, 42 and 38 at tt on the
87b1cab extraction, 28, 29 and 38 on the d3b4305 extraction and 24, 32 and 23 on the schematic.
The one sign came from those draws, not from the core.

Attempts on the row
-------------------

1. The latch tile drawn A B A B with exchanged sides, and both twins' stripes to one height
   (kept): the core's own temperature term fell from 0.9 to 0.4 mV (core bench, tt, extracted),
   and the drift bench's worst sample is 4.27 mV.
2. Latch PMOS at L=0.5, W=2.1 (the same gate area) or W=3: the gain from MP1 to the input rose
   to 0.44 and 0.46 at 27 C, from 0.42, with the same temperature slope (core bench, tt,
   schematic), so it was not taken into the macro.
3. Standard-threshold latch PMOS: with 10 mV on MP1 the trip left the bench's +-40 mV window at
   -20 and 27 C and read -25.7 mV at 85 C (core bench, tt, schematic). The first stage no longer
   keeps its gain until the later-starting latch engages, as the read-noise attempt with these
   devices found, so it was not taken either.

What would fix it is more first-stage gain at the moment the latch starts, or less latch
mismatch. Both cost power or decision time: the latch PMOS gates sit on OUTP and OUTN, which
swing fully every clock, and the power row has 2.1 uW left at tt (127.9 uW of 130, column bench
at mid scale, extracted). The row drift stays in signoff/pending.
