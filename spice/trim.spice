* Huacol offset trim
.subckt trim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS

* Members and switches
* Every member is a pfet_01v8 gate over an n-well tied to VSS, so it sits in accumulation and
* its capacitance stays flat from about 0.5 V to beyond the first-stage level at the output
* split (1.24 to 1.46 V). An inverted lvt member with its well on VDD18 leaves inversion near
* 0.9 V at ss_cold. Each member reaches D1 or D2 through a transmission gate driven from bit and
* bit_n. Both halves are lvt, because the standard minimum gate left a band near 0.85 V at
* ss_cold where neither half conducted (gate margin -143 mV). With lvt halves the worst margin
* over the swing is 112 mV at ss_cold, 325 mV at tt and 567 mV at ff_hot. The lvt PMOS has no
* model under L=0.35.
* Bits 0 to 2 and the half step are pairs of equal width whose lengths differ by whole units of
* 0.05 um, all inside one model bin (L from 0.5 to 1 um), so a step is a difference of gate
* area. Bit 0 is two one-unit pairs switched together and the half step is one.
* Bits 3 to 5 swing one, two and four identical members between D1 and D2. Each swung member
* has an empty partner node behind the opposite gates, so D1 and D2 always see the same number
* of conducting gates. A swung member weighs close to eight bit-0 steps, so the carries into
* bits 3 to 5 step by 0.79, 1.42 and 0.92 bit-0 steps at tt, 1.29, 1.88 and 1.36 at ss_cold and
* 0.56, 1.31 and 0.56 at ff_hot. At 0.655 um the members weighed 7.0 steps on the schematic, and
* every carry stepped back by half a step.
* Figures are from the trim bench without mismatch, on the extracted comparator and trim array,
* except the -143 mV and the 7.0 steps, which came from the schematic.

* Bit 0
XINV0N bit_n0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV0P bit_n0 TRIM0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB0N bit0 bit_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB0P bit0 bit_n0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE0A VSS large0a VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.55 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ one unit longer than the small member
XSMALL0A VSS small0a VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ common base of every pair, W below the 0.55 bin edge
XSW0AAN large0a bit0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ every switch alike
XSW0AAP large0a bit_n0 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ABN large0a bit_n0 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ABP large0a bit0 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ACN small0a bit0 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ACP small0a bit_n0 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ADN small0a bit_n0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0ADP small0a bit0 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLARGE0B VSS large0b VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.55 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSMALL0B VSS small0b VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW0BAN large0b bit0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BAP large0b bit_n0 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BBN large0b bit_n0 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BBP large0b bit0 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BCN small0b bit0 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BCP small0b bit_n0 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BDN small0b bit_n0 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0BDP small0b bit0 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 1
XINV1N bit_n1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1P bit_n1 TRIM1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB1N bit1 bit_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB1P bit1 bit_n1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE1 VSS large1 VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.7 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ four units
XSMALL1 VSS small1 VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW1AN large1 bit1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1AP large1 bit_n1 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1BN large1 bit_n1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1BP large1 bit1 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1CN small1 bit1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1CP small1 bit_n1 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1DN small1 bit_n1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1DP small1 bit1 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 2
XINV2N bit_n2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2P bit_n2 TRIM2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB2N bit2 bit_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB2P bit2 bit_n2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE2 VSS large2 VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.9 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ eight units
XSMALL2 VSS small2 VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW2AN large2 bit2 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2AP large2 bit_n2 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2BN large2 bit_n2 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2BP large2 bit2 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2CN small2 bit2 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2CP small2 bit_n2 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2DN small2 bit_n2 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2DP small2 bit2 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 3
XINV3N bit_n3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV3P bit_n3 TRIM3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB3N bit3 bit_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB3P bit3 bit_n3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSWING3 VSS swing3 VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ near eight bit-0 steps, so each carry steps by about one
XSW3AN swing3 bit3 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3AP swing3 bit_n3 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3BN swing3 bit_n3 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3BP swing3 bit3 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3CN empty3 bit3 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3CP empty3 bit_n3 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3DN empty3 bit_n3 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3DP empty3 bit3 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 4
XINV4N bit_n4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4P bit_n4 TRIM4 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB4N bit4 bit_n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB4P bit4 bit_n4 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSWING4A VSS swing4a VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW4AAN swing4a bit4 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4AAP swing4a bit_n4 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ABN swing4a bit_n4 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ABP swing4a bit4 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ACN empty4a bit4 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ACP empty4a bit_n4 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ADN empty4a bit_n4 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4ADP empty4a bit4 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWING4B VSS swing4b VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW4BAN swing4b bit4 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BAP swing4b bit_n4 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BBN swing4b bit_n4 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BBP swing4b bit4 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BCN empty4b bit4 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BCP empty4b bit_n4 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BDN empty4b bit_n4 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW4BDP empty4b bit4 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 5
XINV5N bit_n5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV5P bit_n5 TRIM5 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVB5N bit5 bit_n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVB5P bit5 bit_n5 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSWING5A VSS swing5a VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW5AAN swing5a bit5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5AAP swing5a bit_n5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ABN swing5a bit_n5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ABP swing5a bit5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ACN empty5a bit5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ACP empty5a bit_n5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ADN empty5a bit_n5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5ADP empty5a bit5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWING5B VSS swing5b VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW5BAN swing5b bit5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BAP swing5b bit_n5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BBN swing5b bit_n5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BBP swing5b bit5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BCN empty5b bit5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BCP empty5b bit_n5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BDN empty5b bit_n5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5BDP empty5b bit5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWING5C VSS swing5c VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW5CAN swing5c bit5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CAP swing5c bit_n5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CBN swing5c bit_n5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CBP swing5c bit5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CCN empty5c bit5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CCP empty5c bit_n5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CDN empty5c bit_n5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5CDP empty5c bit5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWING5D VSS swing5d VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.93 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSW5DAN swing5d bit5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DAP swing5d bit_n5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DBN swing5d bit_n5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DBP swing5d bit5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DCN empty5d bit5 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DCP empty5d bit_n5 D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DDN empty5d bit_n5 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW5DDP empty5d bit5 D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Half-step element
* With SEARCH low the pair leans toward D1, and with SEARCH high toward D2, which moves the trip
* by half a bit-0 step so that the sign-only search rounds.

* The buffered node must not be called search, because SPICE names ignore case and it would
* join the SEARCH pin into a latch that fights the pin's driver.
XINVSN search_n SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSP search_n SEARCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVSBN search_on search_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVSBP search_on search_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGEH VSS largeh VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.55 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSMALLH VSS smallh VSS VSS sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67
XSWHAN largeh search_n D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHAP largeh search_on D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHBN largeh search_on D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHBP largeh search_n D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHCN smallh search_n D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHCP smallh search_on D2 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHDN smallh search_on D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWHDP smallh search_n D1 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim
