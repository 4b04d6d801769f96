* AC-coupled CDS
.subckt cds COL SHR SHS TM AZ VCM INP INN VDD33 VDD18 VSS

* shift the controls to 3.3 V
XSHIFTR SHR SHR_H SHR_HN VDD33 VDD18 VSS cds_level_shifter
XSHIFTS SHS SHS_H SHS_HN VDD33 VDD18 VSS cds_level_shifter
XSHIFTM TM TM_H TM_HN VDD33 VDD18 VSS cds_level_shifter

* sample the reset level
XMRN COL SHR_H BOTTOM_R VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ conducts at low column levels
XMRP COL SHR_HN BOTTOM_R VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ W=2 carries the reset level, where the NMOS is nearly off

* sample the signal level
XMSN COL SHS_H BOTTOM_S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ matches the reset switch
XMSP COL SHS_HN BOTTOM_S VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* tie the plates to VCM in test mode
XMTRN VCM TM_H BOTTOM_R VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ 2.4 V of gate drive at VCM
XMTRP VCM TM_HN BOTTOM_R VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, VCM passes through the NMOS
XMTSN VCM TM_H BOTTOM_S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMTSP VCM TM_HN BOTTOM_S VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* couple to the comparator, top plates inside
XCR INN BOTTOM_R sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF holds the AZ kT/C near 60 uV per node
XCS INP BOTTOM_S sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ matches Cr

* load the held nodes
* Ch sets g = Cs/(Cs + Ch + Ctop) near 0.84. Ctop is taken as about 30 fF
* of comparator input gate per node for now, plus the wiring and junctions.
XCHP INP VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ 170 fF puts g near 0.84 with the W=8 inputs
XCHN INN VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ 170 fF

* stiffen the floating bottom plates
* In conversion the bottom plates float, so a kick on a top plate is shared with only the
* stray capacitance below it. 0.5 pF under each plate makes Cs and Cr a divider that returns
* most of the kick to the held node at once and keeps both sides alike.
XCBR BOTTOM_R VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
XCBS BOTTOM_S VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ matches XCBR

* drive the auto-zero gates
XMAZI AZ_N AZ VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, two small gates
XMAZJ AZ_N AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset the top plates to VCM
* PMOS only, with the well at VCM. An NMOS would see only -0.45 V of gate
* to source when INP holds a full signal, and leak at 85 C. The well at VCM
* removes the body effect that would starve the gate drive at ss_cold.
XMAZP INP AZ_N VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for on-resistance with 0.9 V of gate drive
XMAZN INN AZ_N VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* add wire loads (estimates)
CBOTTOMR BOTTOM_R VSS 20f $ estimate, met3 bottom plate and wiring, not in the MIM model
CBOTTOMS BOTTOM_S VSS 20f $ estimate, as above
CINP INP VSS 5f $ estimate, top plate wiring to the comparator
CINN INN VSS 5f $ estimate
CAZN AZ_N VSS 2f $ estimate
.ends cds

* 1.8 V to 3.3 V level shifter
.subckt cds_level_shifter IN OUT OUT_N VDD33 VDD18 VSS

* invert the input
XMIP IN_N IN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMIN IN_N IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch at 3.3 V
XMN1 LOW IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ W=2 overpowers the PMOS with 1.71 V of gate drive at ss_cold
XMN2 HIGH IN_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMP1 LOW HIGH VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long and narrow so the NMOS wins
XMP2 HIGH LOW VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* buffer both polarities
XMOP OUT LOW VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ switches the TG gates within 1 ns
XMON OUT LOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMOPN OUT_N HIGH VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMONN OUT_N HIGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* add wire loads (estimates)
CIN_N IN_N VSS 1f $ estimate
CLOW LOW VSS 1f $ estimate
CHIGH HIGH VSS 1f $ estimate
COUT OUT VSS 3f $ estimate, line to the switch gates
COUT_N OUT_N VSS 3f $ estimate
.ends cds_level_shifter
