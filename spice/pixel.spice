* 4T pixel
.subckt pixel PD COL RST_N TX RS VDD33 VSS

* transfer and reset the diffusion
XMTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ small gate keeps the diffusion capacitance low
XMRST FD RST_N VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum size limits the feedthrough that lifts FD when RST_N rises

* buffer onto the column
XMSF VDD33 FD SOURCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ W/L=1 trades row-select triode margin against sink noise gain
XMRS SOURCE RS COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ W=2 holds its drop near 30 mV

* add wire loads (estimates)
CFD FD VSS 1f $ estimate, diffusion to follower gate
CSOURCE SOURCE VSS 0.5f $ estimate
.ends pixel
