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

The figures below come from the clean-clone CI run of commit 44ce233 (`.ci/run`, empty HOME), which
was stopped for time after 84 minutes, read from the run folders of every bench that had finished
there. The trim rows that run over mismatch samples had not finished, and their figures come from
the CI run of commit cb520ac on the same netlist, with the 15-step bisection that the trim bench then used; cds_gain ran
only in the model bench's CDS deck of per-bench runs at each corner (commits 214a370 and 3189676).
`doc/datasheet.py` replaces this table from the values of a whole CI run.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| model_agreement | at most 1 code | 1 code | every corner | model against extracted core | met |
| codes | -1 to 1 LSB | 0.931 LSB | ff_hot level 0.5 | extracted core | met |
| conversion | -1 to 1 LSB | 0.931 LSB | ff_hot level 0.5 | extracted core | met |
| conversion_typical | -1 to 1 LSB | 0.150 LSB | tt level 0.5 | extracted core | met |
| power | at most 130 uW | 127.9 uW | tt level 0.5 | extracted core | met |
| drift | at most 3 mV | 4.27 mV | ff_hot sample 3 | extracted core | missed, pending |
| offset_after_trim | at most 1 mV | 1.81 mV | ss_cold sample 10 | extracted core | missed, pending |
| pair_sigma | at most 8 mV | 12.67 mV | tt pair 5, sigma of 10 samples | extracted core | missed, pending |
| trim_span_down | at least 24 mV | 38.55 mV | ff_hot | extracted core | met |
| trim_span_up | at least 24 mV | 34.81 mV | ss_cold | extracted core | met |
| decision_time | at most 3.5 ns | 2.86 ns | ss_cold | extracted core | met |
| read_noise | at most 0.8 mV rms | 0.906 mV rms | ff_hot | extracted core, .noise estimate | missed, pending |
| sar_bench | at most 0 failures | 0 | tt | logic | met |
| sar_reset | at most 0 outputs | 0 | tt | logic | met |
| sar_route | at most 0 violations | 0 | tt | logic | met |
| sar_slack_slow | at least 0 ns | 0.071 ns | tt | logic | met |
| sar_slack_fast | at least 0 ns | 0.215 ns | tt | logic | met |
| tail_change (own) | at most 1 % | 0.265 % | tt | extracted core | met |
| decision_memory (own) | at most 0.2 mV | 0.688 mV | ss_cold | extracted core | missed, pending |
| trim_half_step (own) | 0.35 to 0.65 LSB | 0.951 LSB | ss_cold sample 1 (commit cb520ac) | extracted core | missed, pending |
| trim_gap (own) | at most 0.5 LSB | 2.29 LSB | ss_cold sample 9 (commit cb520ac) | extracted core | missed, pending |
| trim_carry_step (own) | 0.5 to 1.5 LSB | 3.29 LSB | ss_cold sample 9 (commit cb520ac) | extracted core | missed, pending |
| trim_margin (own) | at least 0 mV | 76.0 mV | ss_cold sample 9 (commit cb520ac) | extracted core | met |
| trim_monotonic (own) | at least 1 flag | 0 | tt sample 8 | extracted core | missed, pending |
| tail_saturation (own) | at least 0 mV | 4.67 mV | ss_cold | extracted core | met |
| cds_gain (own) | 0.80 to 0.88 V/V | 0.827 V/V | ff_hot (per-bench) | extracted core | met |
| comparator_noise (stretch) | at most 0.45 mV rms | 0.853 mV rms | ff_hot | extracted core, .noise estimate | missed, gates nothing |
| offset_after_trim_stretch (stretch) | at most 0.5 mV | 1.81 mV | ss_cold sample 10 | extracted core | missed, gates nothing |
| core_decision_time | at most 3.5 ns | 2.39 ns | ss_cold | extracted core (its own configuration: DRC, LVS and extraction pass, SIGNOFF PASS) | met |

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

## Running it

You need the tools that `.ci/run` checks for (ngspice 45, Icarus Verilog, Magic, Netgen, KLayout
with its Python module, OpenROAD with Yosys and the OpenROAD flow scripts under `FLOW_HOME`, the
sky130A PDK under `PDK_ROOT`) and `signoff`, the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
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
dark_conversion`, `make decision_mismatch`, `make decision_overdrive` and `make crossings`
(`CORNERS`, `SAMPLES` and `JOBS` narrow or widen a run), and `make model_records` for the model.
`make sar_bench`, `make sar_reset` and `make flow` run the trim search's own bench, its reset test
and the OpenROAD flow. `doc/datasheet.py` writes the datasheet, its plots and the results table
above from one signoff run and the records.

`.ci/run` installs what it uses, builds the trim search and the layout, runs the tests, runs
`signoff run` on each configuration in `signoff/`, prints `signoff/pending`, and then
its elapsed time and the CPU time of its children. It does not fit its aim of 30 minutes and 200
CPU-minutes on eight cores: a clean-clone run of commit 44ce233 had used 566 CPU-minutes after
84 minutes with part of the trim runs, the faults and the drawn core still to run, and was
stopped there. The note `doc/notes/bench_time.rst` gives each bench's share.

## Column model

A real-number SystemVerilog model of the column (`model/huacol_model.sv`, with the comparator in
`model/comparator_model.sv` and the trim search of `rtl/trim_search.sv`) takes its parameters from
block simulations that the model bench (`benches/model.py`) makes at each corner, and is compared
with the transistors on the codes at 10, 50 and 90 % of full scale (row model_agreement). The note
`doc/notes/column_model.rst` describes its equations, decks and parameters. `make model_records`
runs the long records on the model alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file (pixel, column_sink, cds, comparator, trim, sr_latch) and huacol.spice, the hierarchy |
| benches/ | ngspice decks, the command benches' scripts and the configurations of the make targets |
| layout/ | The klayout.db script that draws the comparator and trim array, and its plot |
| rtl/ | The trim search in SystemVerilog |
| model/ | The real-number model of the column and comparator, the trim search's bench and reset test |
| flow/ | The OpenROAD flow script, its configuration and constraints for the trim search |
| measure/ | Measurement code used by the benches |
| signoff/ | huacol.toml (the macro), comparator.toml (the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet with its template, generator and plots, design review, design notes and the layout plot |
