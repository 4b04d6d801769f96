* Huacol offset trim
.subckt trim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS

* Capacitor pairs
* Each bit swaps a pair whose members differ by a number of delta widths (0.04 um), so the load
* summed over D1 and D2 never moves with the code. Every member is an lvt gate at L=1 held in
* inversion by D1 or D2, below about 1 V, which covers the whole decision window.
* Bits 0 to 3 take 1, 2, 4 and 8 deltas. At 16 and 32 deltas the trim bench measured bits 4 and
* 5 at 1.6 and 2.9 bit-0 steps above the sum of the bits below them, which leaves a gap that no
* code reaches, so they take 15 and 27 deltas. Bit 5 then lies 1.2 and 1.5 bit-0 steps below the
* sum of bits 0 to 4 at tt and ff_hot, and 0.6 of a step above it at ss_cold, which still leaves
* no gap. Mismatch of the pairs moves these margins, which only the offset bench's seeds sample.

* Bit 0
XINV0N bit_n0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local control
XINV0P bit_n0 TRIM0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF0N bit0 bit_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF0P bit0 bit_n0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE0 VDD18 large0 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.54 l=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ small member plus 1 delta
XSMALL0 VDD18 small0 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ common base of every pair
XSW0A large0 bit0 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0B large0 bit_n0 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0C small0 bit0 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW0D small0 bit_n0 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 1
XINV1N bit_n1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1P bit_n1 TRIM1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF1N bit1 bit_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF1P bit1 bit_n1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE1 VDD18 large1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.58 l=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74 $ small member plus 2 deltas
XSMALL1 VDD18 small1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW1A large1 bit1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1B large1 bit_n1 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1C small1 bit1 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW1D small1 bit_n1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 2
XINV2N bit_n2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV2P bit_n2 TRIM2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF2N bit2 bit_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF2P bit2 bit_n2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE2 VDD18 large2 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.66 l=1 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ small member plus 4 deltas
XSMALL2 VDD18 small2 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW2A large2 bit2 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2B large2 bit_n2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2C small2 bit2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW2D small2 bit_n2 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 3
XINV3N bit_n3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV3P bit_n3 TRIM3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF3N bit3 bit_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF3P bit3 bit_n3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE3 VDD18 large3 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.82 l=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ small member plus 8 deltas
XSMALL3 VDD18 small3 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW3A large3 bit3 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3B large3 bit_n3 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3C small3 bit3 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW3D small3 bit_n3 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 4
XINV4N bit_n4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV4P bit_n4 TRIM4 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF4N bit4 bit_n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF4P bit4 bit_n4 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE4 VDD18 large4 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ small member plus 15 deltas
XSMALL4 VDD18 small4 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW4A large4 bit4 D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider for the larger member's RC
XSW4B large4 bit_n4 D2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSW4C small4 bit4 D2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSW4D small4 bit_n4 D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bit 5
XINV5N bit_n5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV5P bit_n5 TRIM5 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF5N bit5 bit_n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF5P bit5 bit_n5 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE5 VDD18 large5 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1.58 l=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ small member plus 27 deltas
XSMALL5 VDD18 small5 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSW5A large5 bit5 D1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSW5B large5 bit_n5 D2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSW5C small5 bit5 D2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSW5D small5 bit_n5 D1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Half-step element
* Two pairs of half a delta each, against the bit-0 step of two deltas. The fixed pair leans
* toward D2 and the switched pair leans toward D1 while SEARCH is low, so they cancel. With
* SEARCH high both lean toward D2, which slows D2 by half a bit-0 step and keeps the total
* load unchanged.

* The buffered node must not be called search, because SPICE names ignore case and it would
* join the SEARCH pin into a latch that fights the pin's driver.
XSRCHN search_n SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRCHP search_n SEARCH VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSRCBN search_on search_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRCBP search_on search_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHALFL VDD18 half_large VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.52 l=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ half delta, a quarter of the bit-0 step
XHALFS VDD18 half_small VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHSWA half_large search_n D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWB half_large search_on D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWC half_small search_n D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWD half_small search_on D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIXL VDD18 fixed_large VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.52 l=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ half delta, a quarter of the bit-0 step
XFIXS VDD18 fixed_small VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFSWA fixed_large VDD18 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the switched pair
XFSWB fixed_small VDD18 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
CWD1 D1 VSS 4f $ estimate
CWD2 D2 VSS 4f $ estimate
.ends trim
