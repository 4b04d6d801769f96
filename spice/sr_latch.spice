* Huacol output latch
.subckt sr_latch OUTP OUTN DOUT VDD18 VSS

* Set side: q_n = NOR(OUTP, q)
XSETN1 q_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ set path, fast fall of q_n
XSETN2 q_n q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSETP1 set_stack OUTP VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two-high stack
XSETP2 q_n q set_stack VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Reset side: q = NOR(OUTN, q_n), the mirror of the set side
XRSTN1 q OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal load on OUTN
XRSTN2 q q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTP1 reset_stack OUTN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRSTP2 q q_n reset_stack VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Output buffer
* DOUT is taken as the inverse of q_n, so a set reaches DOUT through one pull-down and one inverter.
XOUTN DOUT q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard-cell input and wire
XOUTP DOUT q_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XDUMN q_dummy q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balances the load on q
XDUMP q_dummy q VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Wire estimates
CWQ q VSS 1f $ estimate
CWQN q_n VSS 1f $ estimate
.ends sr_latch
