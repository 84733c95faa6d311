* trimdac: 8-bit current DAC for int1's offset trim.
* Ports: VDD VSS IB B0 B1 B2 B3 B4 B5 B6 B7 HALF IOP ION
* Function (currents delivered into the summing nodes, held near VCM = VDD/2):
*   I(IOP) - I(ION) = (code - 128)*ILSB - HALF*ILSB/2, ILSB = 1 uA/256 = 3.906 nA (+-0.5 uA into Rfb = 200 k
*   is +-100 mV at int1's output). B7 is the MSB; 5 V logic levels.
* How: unit cells (nfet W=1 L=16 at Iu = 127 nA, about ten times the specific current: moderate-to-strong
* inversion, so a unit's mismatch is set by its area, not by subthreshold slope) sink current; bit k is
* one cell of m = 2^k units switched onto node XN; a fixed cell of 128 units (and the half-unit cell
* while HALF is high) sink from node XP. Each of XP and XN feeds a 1:31 common-gate current splitter
* (one unit to the output, 31 to VDD): the output sees Iu/32 (less the splitter's ~1%) = ILSB per unit. The splitter only scales
* the whole transfer (gain), so the steps keep the cells' ratios. Sinking from XN draws current out of
* ION (current into SB negative), so the difference into SA minus into SB is (code - 128)*ILSB.
* Common mode: the sink into IOP (0.5 uA) is cancelled by a 0.5 uA PMOS source on each output; what
* remains is (code - 128)*ILSB on ION only (at most +-0.5 uA, zero at mid code).
* Bias: IB = 10 uA ends in a diode of 79 units (Iu = 10 uA/79). 46 uA from VDD at tt (plus IB itself).
* Multiplied cells carry mult = m: the kit divides a device's Vth sigma by sqrt(l*w*mult), and m alone
* leaves mult = 1 (an m = 128 bit would get one unit's sigma on all 128 units).
* Temperature: a constant-gm Iu makes ILSB*Rfb drift (an open item: Iu = V/R with Rfb's poly later).
.subckt trimdac VDD VSS IB B0 B1 B2 B3 B4 B5 B6 B7 HALF IOP ION
* IB diode: 79 unit cells in parallel, each unit copies 10 uA/79 = 127 nA (Vgs about 1.0 V); 79, not 80,
* makes up the ~1% that the splitters lose (their output and dump drains sit at VDD/2 and VDD)
XM0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=79 mult=79 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit cells: m = 2^k units, one mismatch draw each with sigma scaled by mult = m (a binary cell's statistics)
XC0 D0 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 D1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 D2 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 D3 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 D4 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 D5 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6 D6 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 D7 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit switches onto XN: W = 1 um (W/L = 2, ~1.5 kohm at Vgs ~4 V) for bits 0-3, then W doubling with the bit
* weight (2, 4, 8, 16 um), so no bit's drain sits more than ~3 mV below the others: with W = 1 um throughout
* the MSB's 16 uA dropped 24 mV and channel-length modulation made the 127->128 step 0.948 LSB
XS0 XN B0 D0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 XN B1 D1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 XN B2 D2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 XN B3 D3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 XN B4 D4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 XN B5 D5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6 XN B6 D6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XS7 XN B7 D7 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* fixed mid-code cell, 128 units, through an always-on copy of the MSB switch (W = 16) so its drain sits like the MSB's
XCF DF IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF XP VDD DF VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* half-LSB cell: two unit cells in series (a unit of twice the length, beyond the model's L range): about Iu/2; its accuracy only sets the rounding point
XCH1 DH IB DHM VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH2 DHM IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH XP HALF DH VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:31 splitters (common gate VSPL): one unit to the output, 31 to VDD; L = 8 keeps the division
* ratio near W ratio although the drains sit at VDD/2 and VDD; the units run in weak inversion, so the
* output unit's area (W=4 L=8, 32 um2) sets the zero-code mismatch (W=2 L=4 gave sigma 8 LSB at code 128)
XOP IOP VSPL XP VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP VDD VSPL XP VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=31 mult=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON ION VSPL XN VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN VDD VSPL XN VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=31 mult=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias: 16 units (2 uA) into a PMOS diode of 4 units (0.5 uA per unit, W=1 L=8: moderate inversion)
XNB NB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB NB NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CM cancel: 0.5 uA into each output (= the fixed 128-unit sink seen through the splitter)
XPCP IOP NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN ION NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* splitter gate: 1 uA into a long narrow diode, VSPL about 1.8 V: XP/XN sit near 0.9-1.3 V (cells and
* switches saturated/triode as intended) and the output units stay saturated down to IOP = ION = 1.5 V
XPS VSPL NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND VSPL VSPL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trimdac
