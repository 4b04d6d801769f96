* Extracted-style netlist for the device finders
* The comparator and trim are flat with renumbered devices, parasitic capacitors and split
* fingers, as Magic writes them; huacol keeps the schematic's instance names.
.subckt huacol COL IBIAS VCM RAMPP RAMPN CLK AZ SHR SHS TM SEARCH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ DOUT VDD33 VDD18 VSS
xsink COL IBIAS TBIAS VSS column_sink
xcomp INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS comparator
xtrim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS trim
xlatch OUTP OUTN DOUT VDD18 VSS sr_latch
cwinp INP VSS 2f
.ends huacol

.subckt column_sink COL IBIAS TBIAS VSS
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XMTBIAS1 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
.ends column_sink

.subckt comparator INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS
X0 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X1 source_a INP D2 source_a sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X2 D1 ramp_p source_a source_a sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X3 source_a ramp_p D1 source_a sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X4 D2 ramp_n source_b source_b sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X5 source_b ramp_n D2 source_b sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X6 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X7 source_b INN D1 source_b sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.35
X8 OUTP OUTN D1 D1 sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X9 OUTN OUTP D2 D2 sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X10 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.3
X11 VSS OUTP OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X12 ramp_p clkb RAMPP VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X13 ramp_n clkb RAMPN VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X14 ramp_p VSS sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
C0 INP VSS 1.52f
C1 D1 D2 0.31f
C2 a_1205_377# VSS 0.2f
.ends

.subckt trim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS
X0 VDD18 a_100_200# VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X1 a_100_200# TRIM0 D1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 D1 VSS 4.1f
.ends

.subckt sr_latch OUTP OUTN DOUT VDD18 VSS
X0 q OUTP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 DOUT q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
.ends
