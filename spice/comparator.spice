* Huacol double-tail comparator
.subckt comparator INP INN RAMPP RAMPN CLK TBIAS D1 D2 OUTP OUTN VDD18 VSS

* Clock buffers
XCLKBN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail switches, resets, MA and MB
XCLKBP clkb CLK VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLKDN clkd clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edges on the ramp PMOS switches and NMOS dummies
XCLKDP clkd clkb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XCLKEN clke clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns the PMOS dummies on after their switches open
XCLKEP clke clkd VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias diode
XBIAS TBIAS TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA, one finger of the tails' width, L=0.7 for about 8 mV of sigma
XBIASCAP VDD18 TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds TBIAS against the tail drains' coupling

* Sample the ramp
* The ramp is sampled in reset and held through evaluation, so the ramp-side gates see the same
* floating source as the held side: an evaluation kicks both gates of a pair alike, and the kick
* cancels instead of adding to the offset of one pair only.
* Near 0.9 V at ss_cold a standard NMOS has little gate drive left after body effect, so the NMOS
* is lvt and each PMOS sits in its own well on the ramp pin, without body effect.
XSRPN ramp_p clkb RAMPP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W=16 settled faster at ss_cold but moved the 90 % code at ff_hot by -1.8 LSB
XSRPP ramp_p clkd RAMPP RAMPP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard Vt; at 0.9 V and ss_cold it passes about 30 uS against the NMOS's 700 uS, so it barely helps the hold settle there
XSRNN ramp_n clkb RAMPN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the RAMPP switch
XSRNP ramp_n clkd RAMPN RAMPN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Take back the switches' channel charge
* The NMOS channel charge falls as the ramp rises, so what is left on ramp_p moves with the level.
* Dummies that turn on as the switches open take most of it back. The switch opens fast against
* the 0.5 pF hold, so most of its charge lands there, and the NMOS dummies are full size rather
* than half, as whole-column runs at 90 percent of full scale showed.
XDRPN ramp_p clkd ramp_p VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRPP ramp_p clke ramp_p RAMPP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRNN ramp_n clkd ramp_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDRNP ramp_n clke ramp_n RAMPN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the ramp
XCRP ramp_p VSS sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 $ 520 fF, equals the load of a held node so both gates of a pair move alike
XCRN ramp_n VSS sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 $ matches XCRP

* Tails
* The tail gates stay on TBIAS and a switch below each tail closes for evaluation. A gate that
* swings with the clock dumps its charge into TBIAS, whose level then follows the corner.
* Each tail is drawn as twenty fingers of the diode's 2.5 um, so that the mirror's devices
* have one width. At L=0.35 ten fingers of 5 um carried 16 times the diode's current at ss_cold
* and 23 times at ff_hot, and the diode's threshold sigma was 11.6 mV. L=0.7 restores the
* diode's area and the tails' output resistance.
XTAILA tail_a TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ twenty diode fingers, 81 uA at ss_cold in the tail bench
XTAILB tail_b TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ twenty diode fingers, 81 uA at ss_cold in the tail bench
XSWA source_a clkb tail_a VDD18 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W=20 cost 7 uW more in the clock buffers for 17 mV more tail margin, schematic
XSWB source_b clkb tail_b VDD18 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Hold the pair sources in reset
* A small mirror current keeps each common source at a set level while its tail switch is open.
* A floating source kept discharging through its pair for the whole reset, so its level, and
* through the gate capacitance the held inputs, followed the last decisions (0.38 mV of trip
* memory in the decision bench at ss_cold, schematic). With the drawn wiring, 2 uA keepers and
* minimum ones gave the same memory (0.94 and 0.95 mV, decision bench at ss_cold, extracted),
* and the minimum device saves 3.6 uW (column bench at tt, extracted).
XKEEPA source_a TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, flows whenever the comparator rests
XKEEPB source_b TBIAS VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input quads
* Each input is four units of W=8 drawn as two fingers; lvt keeps the tails saturated with gates at 0.9 V at ss_cold.
* W=8 halves the gate charge that evaluation kicks onto the floating held nodes, for sqrt(2) more offset, which the trim takes.
XINP1 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ area for offset sigma
XINP2 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XINP3 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XINP4 D2 INP source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPP1 D1 ramp_p source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches INP
XRAMPP2 D1 ramp_p source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPP3 D1 ramp_p source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPP4 D1 ramp_p source_a source_a sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPN1 D2 ramp_n source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches INP
XRAMPN2 D2 ramp_n source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPN3 D2 ramp_n source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XRAMPN4 D2 ramp_n source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XINN1 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ matches INP
XINN2 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XINN3 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16
XINN4 D1 INN source_b source_b sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=2.32 pd=4.58 ps=9.16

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
.ends comparator
