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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| COL | in | 3.3 V analog | Column line from the pixel array |
| IBIAS | in | 1 uA | Reference current for the column sink (5 uA) and the comparator tails (5 uA bias branch) |
| VCM | in | 0.9 V | Common mode for AZ, TM and RAMPN |
| RAMPP, RAMPN | in | 0.4 to 0.9 V | Ramp pair, 128 steps of 0.5 V / 128 on RAMPP, RAMPN at VCM, changing while CLK is low |
| CLK | in | 1.8 V | Comparator clock, 100 MHz, evaluation while high, running only for the search and the ramp |
| AZ | in | 1.8 V | Resets INP and INN to VCM |
| SHR, SHS | in | 1.8 V | Sample the reset and signal levels (shifted to 3.3 V inside) |
| TM | in | 1.8 V | Test mode, ties both column-side plates to VCM |
| SEARCH | in | 1.8 V | Half-step element, high during the six search decisions |
| TRIM[5:0] | in | 1.8 V | Trim code from the search or from fuses |
| DOUT | out | 1.8 V | Latched decision, high once the ramp has passed the held level |
| VDD33, VDD18, VSS | supply | 3.3 V, 1.8 V | |

## Results

Every figure below was printed by one run, `.ci/run` on a clean clone of commit cb520ac, and each
is the worst over the corners, levels and mismatch seeds that its row names. The macro's rows
(signoff/huacol.toml) simulate the extracted comparator and trim array (capacitance only) with
the schematics of the other blocks, which carry junction areas and estimated wire loads between
blocks. core_decision_time comes from the same extraction in the drawn core's own configuration
(signoff/comparator.toml), where both cells also pass DRC, LVS and extraction and the planted
layout fault is caught. None comes from the model, which is not built yet. The limits are the
specification's, except the own rows. Rows that are not met stand in `signoff/pending` with their
reason, and so do the parts not built yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| model_agreement | at most 1 codes | none | - | not built yet, pending |
| codes | at least -1, at most 1 LSB | 0.93102 LSB | ff_hot level=0.5 | met (extracted) |
| conversion | at least -1, at most 1 LSB | 0.93102 LSB | ff_hot level=0.5 | met (extracted) |
| conversion_typical | at least -1, at most 1 LSB | 0.15006 LSB | tt level=0.5 | met (extracted) |
| power | at most 130 uW | 127.873 uW | tt level=0.5 | met (extracted) |
| drift | at most 3 mV | 4.27091 mV | ff_hot sample 3 | missed (extracted), pending |
| offset_after_trim | at most 1 mV | 1.81002 mV | ss_cold sample 10 | missed (extracted), pending |
| pair_sigma | at most 8 mV | 12.66926 mV | tt pair=5, sigma of 10 samples | missed (extracted), pending |
| trim_span_down | at least 24 mV | 38.5498 mV | ff_hot | met (extracted) |
| trim_span_up | at least 24 mV | 34.8096 mV | ss_cold | met (extracted) |
| decision_time | at most 3.5 ns | 2.86171 ns | ss_cold | met (extracted) |
| read_noise | at most 0.8 mV rms | 0.906123 mV rms | ff_hot | missed (extracted), pending |
| sar_bench | at most 0 failures | none | - | not built yet, pending |
| sar_reset | at most 0 outputs | none | - | not built yet, pending |
| sar_route | at most 0 violations | none | - | not built yet, pending |
| sar_slack_slow | at least 0 ns | none | - | not built yet, pending |
| sar_slack_fast | at least 0 ns | none | - | not built yet, pending |
| tail_change (own row) | at most 1 % | 0.264777 % | tt | met (extracted) |
| decision_memory (own row) | at most 0.2 mV | 0.6875 mV | ss_cold | missed (extracted), pending |
| trim_half_step (own row) | at least 0.35, at most 0.65 LSB | 0.950617 LSB | ss_cold sample 1 | missed (extracted), pending |
| trim_gap (own row) | at most 0.5 LSB | 2.28713 LSB | ss_cold sample 9 | missed (extracted), pending |
| trim_carry_step (own row) | at least 0.5, at most 1.5 LSB | 3.28713 LSB | ss_cold sample 9 | missed (extracted), pending |
| trim_margin (own row) | at least 0 mV | 75.981 mV | ss_cold sample 9 | met (extracted) |
| trim_monotonic (own row) | at least 1 flag | 0 flag | tt sample 8 | missed (extracted), pending |
| tail_saturation (own row) | at least 0 mV | 4.67208 mV | ss_cold | met (extracted) |
| comparator_noise (stretch) | at most 0.45 mV rms | 0.853191 mV rms | ff_hot | missed (extracted), gates nothing |
| offset_after_trim_stretch (stretch) | at most 0.5 mV | 1.81002 mV | ss_cold sample 10 | missed (extracted), gates nothing |
| core_decision_time | at most 3.5 ns | 2.38906 ns | ss_cold | met (extracted) |

The extraction of this layout (read from a per-bench core run of the same drawing) adds about 23 fF to each of D1 and D2 in the
comparator, 15 fF in the trim array and 5 fF to each output (see `doc/notes/layout.rst`), and about
70 fF to each pair source, part of it the quads' wells. pair_sigma, met in earlier runs, is
missed: over thirty samples the untrimmed offset's sigma is 9.30 mV (pairs bench at tt,
extracted, a per-bench run of commit d3b4305, whose netlist this run shares), and the ten
samples that met it before were a favourable draw (see `doc/notes/pair_sigma.rst`). The same latch PMOS mismatch, seen at the input through a
first-stage gain that falls with temperature, sets the drift (`doc/notes/drift_drawn.rst`). The
column bench reads the held level where the first ramp step compares it
(`doc/notes/held_read.rst`). The noise figures are .noise estimates of a clocked circuit, because
ngspice has no periodic noise analysis. The design notes in `doc/notes/` give the failures met on
the way, and `doc/design_review.rst` the review findings and the run that covers each.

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
