* Huacol offset trim
.subckt trim D1 D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH VDD18 VSS

* Capacitor pairs
* Bit k swaps a pair whose members differ by 2^k delta widths, so the load summed over D1 and D2
* never moves with the code. Every member is an lvt gate at L=1 held in inversion by D1 or D2,
* below about 1 V, which covers the whole decision window.

* Bit 0
XINV0N bit_n0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local control
XINV0P bit_n0 TRIM0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUF0N bit0 bit_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUF0P bit0 bit_n0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLARGE0 VDD18 large0 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.535 l=1 ad=0.1552 as=0.1552 pd=1.65 ps=1.65 $ small member plus 1 delta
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
XLARGE1 VDD18 large1 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.57 l=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ small member plus 2 delta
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
XLARGE2 VDD18 large2 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.64 l=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small member plus 4 delta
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
XLARGE3 VDD18 large3 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ small member plus 8 delta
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
XLARGE4 VDD18 large4 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1.06 l=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ small member plus 16 delta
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
XLARGE5 VDD18 large5 VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=1.62 l=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ small member plus 32 delta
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
XHALFL VDD18 half_large VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5175 l=1 ad=0.1501 as=0.1501 pd=1.615 ps=1.615 $ half delta, a quarter of the bit-0 step
XHALFS VDD18 half_small VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHSWA half_large search_n D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWB half_large search_on D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWC half_small search_n D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHSWD half_small search_on D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFIXL VDD18 fixed_large VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5175 l=1 ad=0.1501 as=0.1501 pd=1.615 ps=1.615 $ half delta, a quarter of the bit-0 step
XFIXS VDD18 fixed_small VDD18 VDD18 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFSWA fixed_large VDD18 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the switched pair
XFSWB fixed_small VDD18 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
CWD1 D1 VSS 4f $ estimate
CWD2 D2 VSS 4f $ estimate
.ends trim
