# Huacol

Huacol is a column readout hard macro for a CMOS image sensor in SKY130. One macro reads one
pixel column: a 4T pixel drives the column line against a long-channel current sink, an
AC-coupled correlated double sampler holds the reset and signal levels, and a fully differential
double-tail dynamic comparator compares the held pair against a 128-step ramp, one decision per
10 ns clock. A 6-bit capacitive trim on the comparator's first-stage nodes cancels its offset. The
trim code is found in test mode by a successive-approximation search that runs on the transistors,
and an SR latch holds each decision for the column counter. The pixel, sink and column-side
switches are g5v0d10v5 devices on 3.3 V, and the rest runs on 1.8 V, from -20 to 85 C.

```
 RST_N TX RS        SHR SHS TM  AZ                  CLK
      |                  |       |                    |
 [pixel]--COL--+------[CDS]----INP,INN----[comparator]----OUTP,OUTN----[SR latch]----DOUT
               |         |                 |   |    |                                  |
        [column sink]   VCM      RAMPP,RAMPN   |   D1,D2                               |
               |                               |    |                                  |
             IBIAS ----------- TBIAS ----------+  [trim] <-- TRIM[5:0], SEARCH <-- [trim search]
```

The comparator samples RAMPP and RAMPN onto 520 fF in each reset, so the ramp-side gates float
during evaluation as the held inputs do. Each tail is a PMOS current source whose gate stays on
TBIAS, with a clocked switch below it, and a keeper of about 1 uA from TBIAS holds each pair's source in
reset. Each comparator output drives one inverter into a NAND latch, so the load on OUTP and OUTN
does not depend on the last decision. The trim members are PMOS gates in accumulation that reach
D1 or D2 through low-threshold transmission gates. The trim search updates TRIM on the falling edge of CLK,
while the comparator is in reset, and holds the half-step element on SEARCH during its six
decisions so that the search rounds. A few dummy clock cycles run before the search and before
the ramp, so the held common mode is settled when the decisions count.

The comparator and the trim array are drawn by a klayout.db script with common-centroid input
quads, and the macro's benches simulate their extracted netlists (capacitance only). The other
blocks are simulated from their schematics, with estimated wire loads between blocks.

## Results

<!-- results: written by doc/datasheet.py -->
(the table is written by doc/datasheet.py from the run named in it)
<!-- end of results -->

The macro's rows (signoff/huacol.toml) simulate the extracted comparator and trim array
(capacitance only) with the schematics of the other blocks, which carry junction areas and
estimated wire loads between blocks; "extracted core" in the table means that netlist. The
drawn core's own configuration (signoff/comparator.toml) also checks DRC, LVS and extraction.
model_agreement compares the real-number model, with its parameters from block simulations at
the same corner in the same run, against the whole column on that netlist. The logic rows come
from Icarus and the stock OpenROAD flow. The limits are the specification's, except the own
rows. Rows that are not met stand in `signoff/pending` with their reason. The noise figures are
.noise estimates of a clocked circuit, because ngspice has no periodic noise analysis.

`doc/datasheet.rst` is the user guide: pins, row timing, electrical characteristics, the main
curves and the tester procedure. The design notes in `doc/notes/` give the failures met on the
way, and `doc/design_review.rst` the review findings and the run that covers each.

## Column model

The real-number model (`model/huacol_model.sv`) converts one row as the transistors do. It holds
the differential INN - INP at the CDS gain times the column swing plus the sampling pedestal, with
one Gaussian draw of the held-node noise a conversion. The comparator (`model/comparator_model.sv`)
decides on the ramp differential less the held differential against a trip that moves with each
trim bit and with SEARCH, with a Gaussian draw of its own noise in every decision, and holds each
decision as the SR latch does. The trim search of `rtl/trim_search.sv` runs on it in test mode
with a zero held input, and then the 128 ramp steps give the code. The model reads its parameters
from a file of `key = value` lines, and the swing and the noise seed as plusargs:

    vvp -n huacol_model.vvp +parameters=model_parameters.txt +swing_mv=292.6 +seed=1 [+noiseless] [+rows=N]

The model bench (`benches/model.py`) simulates the blocks at the corner of its run, writes
`model_parameters.txt` into its run folder, converts 10, 50 and 90 % of full scale in the model
and on the transistors (`benches/column.spice`), and prints every parameter, both codes at each
level and code_difference_max. The model converts without noise there, because the transistor
transients carry none.

| Parameters | Deck | How they are read |
|---|---|---|
| cds_gain, pedestal_mv | `benches/model/cds.spice` | Held differential against column swing at three swings, fitted by a line, with a driven diffusion, the pixel's follower and the whole macro, row timing from AZ opening to the first ramp edge |
| column swing at each level | `benches/model/swing.spice` | Pixel, sink and CDS plates with the row timing of the column bench |
| offset_mv, step0_mv to step5_mv, half_step_mv, decision_ns | `benches/model/trip.spice` | Trip at codes 32, 32 with SEARCH, 33, 34, 36, 40, 48 and 0, bisected after a prior one ramp step above, held nodes at VCM (note "Trip of a code and its history"); decision time 1 mV past the trip at mid code |
| noise_mv, held_noise_mv | `benches/noise.spice` | The read-noise terms of measure/noise.py: comparator and ramp kT/C in every decision, follower, AZ and hold kT/C once a conversion |

The CDS deck also stands as the bench `cds` of its own, which prints cds_gain and pedestal_mv.
`make model_records` runs the model alone from one model-bench run for the transfer with its DNL
and INL, 1,000 noisy conversions at mid scale and the offset after trim over 1,000 offset draws,
and writes `doc/notes/model_records.rst` and `build/model_records.csv`.

The table gives the model bench's figures from one run at each corner at commit 214a370
(`signoff sim signoff/huacol.toml model --corner CORNER -j 1`, extracted comparator and trim
array, schematics elsewhere). At ss_cold the bench failed: the edge
1 mV past the bisected trip at mid code did not switch DOUT within its cycle (the deck read
62.6 ns), and the model refused a decision time longer than half a clock, so no code difference
was printed there. Its transistor codes are given for reference.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cds_gain | 0.8282 | 0.8277 | 0.8272 |
| pedestal_mv | -0.015 | 0.096 | -0.161 |
| offset_mv | 1.318 | 0.791 | 1.318 |
| step0_mv to step5_mv | 0.76, 2.17, 5.74, 9.43, 19.92, 40.25 | 3.16, 4.28, 5.92, 8.26, 18.93, 34.51 | 1.23, 2.58, 4.57, 9.14, 19.16, 38.85 |
| half_step_mv | -0.586 | -1.641 | 0.586 |
| decision_ns | 1.905 | failed (fall 2.69) | 1.719 |
| noise_mv, held_noise_mv | 0.515, 0.251 | 0.309, 0.230 | 0.863, 0.276 |
| model codes at 10, 50, 90 % | 15, 62, 113 | not run | 19, 63, 114 |
| transistor codes at 10, 50, 90 % | 16, 62, 113 | 14, 61, 112 | 20, 64, 114 |
| code_difference_max | 1 | none | 1 |
| CPU time of the run | 24.8 min | 26.3 min | 24.1 min |

A run takes about 25 CPU-minutes, against the 12 planned: its three column runs take 4.6 min each
and the noise deck 7 min, both run as they stand, and its own decks 3.9 min (trip 3.2, CDS 0.5,
swing 0.05). `HUACOL_MODEL_JOBS=3` runs three of its simulations at once.

## Running it

You need the tools that `.ci/run` checks for (ngspice 45, Icarus Verilog, Magic, Netgen, KLayout
with its Python module, the sky130A PDK under `PDK_ROOT`) and `signoff`, the project's sign-off
tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list.

Convert one mid-scale pixel level at typical and print its code:

    make column

It takes a few minutes and prints a line with the code, the held differential (held_mv), the
code error in LSB and the trim code that the search found, then the rows that the run judges.
`make column LEVEL=0.1` converts another level.

Run the tests:

    make test

`make` builds the trim search and draws the comparator and trim array into `build/layout/`
(`make plot` redraws `doc/layout.png`). Records too long for CI are make targets that write
their figures, failures too, into a note in `doc/notes/`: `make mismatch_codes`, `make
dark_conversion`, `make decision_mismatch` and `make crossings` (`CORNERS`, `SAMPLES` and `JOBS`
narrow or widen a run).

`.ci/run` installs what it uses, builds the trim search and the layout, runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`. A whole run took
45 min 57 s on eight cores, as `.ci/run` measured it at commit cb520ac, which is over the
30 minutes aimed at; a record target ran beside it at the lowest scheduling priority for most of
that time. The extracted core made every bench slower, and the trim bench takes most of the
time, because its own rows run it on ten mismatch seeds at every corner (33 runs of about five
minutes each under full load).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file (pixel, column_sink, cds, comparator, trim, sr_latch) and huacol.spice, the hierarchy |
| benches/ | ngspice decks, the command benches' scripts and the configurations of the make targets |
| layout/ | The klayout.db script that draws the comparator and trim array, and its plot |
| rtl/ | The trim search in SystemVerilog |
| measure/ | Measurement code used by the benches |
| signoff/ | huacol.toml (the macro), comparator.toml (the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Design review, design notes and the layout plot |
