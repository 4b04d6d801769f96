* Huacol column macro
.subckt huacol COL IBIAS VCM RAMPP RAMPN CLK AZ SHR SHS TM SEARCH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ DOUT VDD33 VDD18 VSS

xsink COL IBIAS TBIAS VSS column_sink
xcds COL SHR SHS TM AZ VCM INP INN VDD33 VDD18 VSS cds
xcomp INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS comparator
xtrim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS trim
xlatch OUTP OUTN DOUT VDD18 VSS sr_latch

* wiring between blocks (estimates)
cwtbias TBIAS VSS 5f
cwinp INP VSS 2f
cwinn INN VSS 2f
cwd1 D1 VSS 3f
cwd2 D2 VSS 3f
cwoutp OUTP VSS 2f
cwoutn OUTN VSS 2f
.ends huacol
