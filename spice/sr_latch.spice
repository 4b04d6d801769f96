* Huacol output latch
.subckt sr_latch OUTP OUTN DOUT VDD18 VSS

* Buffer the comparator outputs
* OUTP and OUTN each see one inverter input, whose load does not depend on the stored state.
* A NOR latch on the outputs loaded them with a Miller capacitance that followed the last
* decision and moved the next trip point by up to 0.6 mV.
XISPN set_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of set_n
XISPP set_n OUTP VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XISNN reset_n OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on OUTN
XISNP reset_n OUTN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Set side: DOUT = NAND(set_n, q_n)
XSETP1 DOUT set_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives DOUT directly
XSETP2 DOUT q_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETN1 set_stack set_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
XSETN2 DOUT q_n set_stack VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Reset side: q_n = NAND(reset_n, DOUT), the mirror of the set side
XRSTP1 q_n reset_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRSTP2 q_n DOUT VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSTN1 reset_stack reset_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRSTN2 q_n DOUT reset_stack VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Balance the output load
XDUMN q_dummy q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a standard-cell input on q_n, as on DOUT
XDUMP q_dummy q_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Wire estimates
CWQN q_n VSS 5f $ estimate, as on DOUT
.ends sr_latch
