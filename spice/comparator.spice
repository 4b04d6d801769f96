* Huacol double-tail comparator
.subckt comparator INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS

* Clock buffers
XCLKBN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives reset and MA MB gates
XCLKBP clkb CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLKDN clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCLKDP clkd clkb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Make non-overlapping tail drive
* The tail gate must never see VDD18 and TBIAS at once, or every clock pumps the bias node.
* pullup_n = NAND(clkb, join_n), join_n = NAND(clkd, pullup_n)
XPUN1 pullup_n clkb stack_pullup VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
XPUN2 stack_pullup join_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPUP1 pullup_n clkb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPUP2 pullup_n join_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJNN1 join_n clkd stack_join VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ sets the evaluation start
XJNN2 stack_join pullup_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XJNP1 join_n clkd VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJNP2 join_n pullup_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDSN discharge pullup_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDSP discharge pullup_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Bias diode
XBIAS TBIAS TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 2 uA
XBIASCAP VDD18 TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ damps the residual tail-gate kick

* Tail gate drive
XTGUP tailgate pullup_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off level in reset
XTGJOIN tailgate join_n TBIAS VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 1.2 V, so PMOS only

* Cancel capacitor
* The cancel plate is emptied to VSS in reset and shared with the tail gates at evaluation,
* which brings the tail gates from VDD18 close to the bias level without charge from TBIAS.
XCANCEL VDD18 cancel VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail-type gate, sized by the tail-gate charge
XCNDOWN cancel discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNJOIN cancel join_n tailgate VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ faster than the TBIAS join, so the share settles first

* Tails
XTAILA source_a tailgate VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 50 diode units, 100 uA
XTAILB source_b tailgate VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 50 diode units, 100 uA

* Input quads
* Each input is four units of W=16 drawn as two fingers; lvt keeps the tails saturated with gates at 0.9 V at ss_cold.
XINP1 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ area for offset sigma
XINP2 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XINP3 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XINP4 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPP1 D1 RAMPP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ matches INP
XRAMPP2 D1 RAMPP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPP3 D1 RAMPP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPP4 D1 RAMPP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPN1 D2 RAMPN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ matches INP
XRAMPN2 D2 RAMPN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPN3 D2 RAMPN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XRAMPN4 D2 RAMPN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XINN1 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16 $ matches INP
XINN2 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XINN3 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16
XINN4 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=8.58 ps=17.16

* Latch
XMP1 OUTP OUTN D1 D1 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold starts the latch early, area for offset
XMP2 OUTN OUTP D2 D2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold starts the latch early, area for offset
XMN1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, area for offset
XMN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, area for offset

* Output and first-stage reset
XRSTP OUTP clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties D1 through MA in reset
XRSTN OUTN clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties D2 through MB in reset
XMA OUTP clkb D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 fF on D1 within 1 ns
XMB OUTN clkb D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 fF on D2 within 1 ns

* Wire estimates
CWD1 D1 VSS 5f $ estimate
CWD2 D2 VSS 5f $ estimate
CWOUTP OUTP VSS 2f $ estimate
CWOUTN OUTN VSS 2f $ estimate
CWSA source_a VSS 4f $ estimate
CWSB source_b VSS 4f $ estimate
CWTG tailgate VSS 3f $ estimate
CWCLKB clkb VSS 3f $ estimate
CWJOIN join_n VSS 2f $ estimate
.ends comparator
