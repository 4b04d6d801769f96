* Column current sink
.subckt column_sink COL IBIAS TBIAS VSS

* mirror the reference
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ unit, L=8 lowers gm and the sink's noise at the column, Vdsat 0.33 V

* sink the column, five units
XMCOL1 COL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ same unit as the diode for a 1:5 ratio
XMCOL2 COL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMCOL3 COL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMCOL4 COL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMCOL5 COL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3

* bias the comparator tails, ten units
XMTBIAS1 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ 5 uA for the tail diode
XMTBIAS2 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMTBIAS3 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMTBIAS4 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMTBIAS5 TBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3

* add the wire load (estimate)
CIBIAS IBIAS VSS 10f $ estimate, gate line across the sixteen units
.ends column_sink
