* comparator-like netlist for the pair classifier
.subckt comparator INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS
XM1a D2 INP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM1b D2 INP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM2a D1 RAMPP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM2b D1 RAMPP TA VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM3 D2 RAMPN TB VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM4 D1 INN TB VDD18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XM7 OUTP OUTN D1 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM8 OUTN OUTP D2 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM10 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM11 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.1
xbuf CLK CLKB VDD18 VSS inverter
.ends
.subckt inverter A Y VDD18 VSS
XMP Y A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt trim D1 D2 VDD18 VSS
XC1 VDD18 D1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
