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
 RST_N TX RS (3.3 V)        SHR SHS TM (1.8 V, shifted to 3.3 V)   AZ     CLK          TRIM[5:0] SEARCH
   |                               |                               |       |                |
 [pixel]--COL--+--[3.3 V TGs]--Cs,Cr--INP,INN--[comparator]--OUTP,OUTN--[SR latch]--DOUT
   PD model    |          |     Ch to VSS  |    |   |   D1,D2 |                   |
          [column sink]  VCM (TM)     VCM (AZ)  |   |  [trim]---------------------+
            IBIAS --- TBIAS ---------------------+   RAMPP,RAMPN (sampled in reset)
                                                             [trim search, SystemVerilog]
```

The comparator samples RAMPP and RAMPN onto 520 fF in each reset, so the ramp-side gates float
during evaluation as the held inputs do. Each tail is a PMOS current source whose gate stays on
TBIAS, with a clocked switch below it. The trim search updates TRIM on the falling edge of CLK,
while the comparator is in reset, and holds the half-step element on SEARCH during its six
decisions so that the search rounds.

## Results

Every figure below is from the schematic (no layout is drawn yet), with junction areas and
estimated wire loads, and was printed by the run named in its row. The limits are the
specification's. Rows that are not met stand in `signoff/pending` with their reason.

RESULTS_TABLE

## Running it

You need the tools that `.ci/run` checks for (ngspice 45, Icarus Verilog, the sky130A PDK under
`PDK_ROOT`) and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Convert one mid-scale pixel level at typical and print its code:

    make column

`LEVEL=0.1 make column` converts another level. The last lines give the code, the held
differential and the code error.

Run the tests:

    make test

`.ci/run` installs what it uses, builds the trim search, runs the tests, runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`. CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file (pixel, column_sink, cds, comparator, trim, sr_latch) and huacol.spice, the hierarchy |
| benches/ | ngspice decks and the command benches' scripts |
| rtl/ | The trim search in SystemVerilog |
| measure/ | Measurement code used by the benches |
| signoff/ | huacol.toml, the locked limits, and the pending list |
| tests/ | pytest tests, planted faults in tests/faults/ |
| doc/ | Design review and design notes |
