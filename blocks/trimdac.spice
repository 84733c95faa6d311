* trimdac: 8-bit current DAC for int1's offset trim.
* Ports: VDD VSS IB B0 B1 B2 B3 B4 B5 B6 B7 HALF IOP ION
* Function (currents delivered into the summing nodes, held near VCM = VDD/2):
*   I(IOP) - I(ION) = (code - 128)*ILSB - HALF*ILSB/2, ILSB = 1 uA/256 = 3.906 nA (+-0.5 uA into Rfb = 200 k
*   is +-100 mV at int1's output). B7 is the MSB; 5 V logic levels.
* How: unit cells sink Iu = 127 nA each; bit k is one cell of m = 2^k units switched onto node XN; a fixed
* cell of 128 units (and the half-unit cell while HALF is high) sink from node XP. Each of XP and XN feeds a
* 1:31 common-gate current splitter (one unit to the output, 31 to VDD): the output sees Iu/32 (less the
* splitter's ~1%) = ILSB per unit. The splitter only scales the whole transfer (gain), so the steps keep the
* cells' ratios. Sinking from XN draws current out of ION (current into SB negative), so the difference into
* SA minus into SB is (code - 128)*ILSB.
* Unit: two nfet W=1 L=16 in series (one L = 32 device; the model's L stops at 20.2 um), about ten times
* the specific current, so a unit's current error is its Vth error times gm/Id. The largest step is the
* 127->128 carry, whose error in LSB has sigma = sqrt(255) x (a unit's current sigma): <= 1.5 LSB at 3 sigma
* needs a unit sigma <= 1.04 %. The kit's Vth sigma is 8.2 mV/sqrt(W*L*mult) and these units run strongly
* enough inverted (gm/Id 8.3 /V for the first cut's single unit at tt) that a unit's current sigma goes
* about as 1/(L sqrt(Iu)): length, not width, is the lever. Scratch Monte Carlo decks (not committed;
* signoff's tt header, schematic), 600 separate units off one 79-unit diode, seeds 3, 7 and 11: the first
* cut's single W=1 L=16 unit 1.59-1.71 %, two W=1 L=16 in series 0.86-0.90 % (carry sigma
* sqrt(255) x 0.89 % = 0.14 LSB, so 1.43 LSB at 3 sigma).
* Two W=0.5 L=16 in series gave 0.91-0.95 % at the first cut's gate area, but the int1 bench's swing run then
* lost its operating point (design notes, Session 3), and W = 0.5 sits near the minimum width (0.42 um),
* where a plain area law is the least safe guess; W = 1 keeps the first cut's width at twice its gate area.
* The first cut's unit made the carry 1.55 LSB on seed 15 (signoff sim trimdac at tt, schematic; its unit
* currents: b7 +0.21 %, b4-b6 -0.20 to -0.59 %, the splitter 0.005 LSB of it), sigma 0.30 LSB over the 20 seeds.
* Headroom: the upper device of a stacked unit has Vds 0.39 V against Vdsat 0.14 V at code 255, ff_cold
* (0.47/0.15 V ss_cold, 0.52/0.18 V tt, 0.70/0.23 V ss_hot; scratch DC on signoff's trimdac decks).
* Common mode: the sink into IOP (0.5 uA) is cancelled by a 0.5 uA PMOS source on each output; what
* remains is (code - 128)*ILSB on ION only (at most +-0.5 uA, zero at mid code).
* Bias: IB = 10 uA ends in a diode of 79 units (Iu = 10 uA/79). 46 uA from VDD at tt (plus IB itself).
* Multiplied cells carry mult = m: the kit divides a device's Vth sigma by sqrt(l*w*mult), and m alone
* leaves mult = 1 (an m = 128 bit would get one unit's sigma on all 128 units). A stacked cell is two
* instances (upper and lower device of its m units, mid nodes joined), each with its own draw.
* Temperature: a constant-gm Iu makes ILSB*Rfb drift (an open item: Iu = V/R with Rfb's poly later).
.subckt trimdac VDD VSS IB B0 B1 B2 B3 B4 B5 B6 B7 HALF IOP ION
* IB diode: 79 stacked units in parallel, each unit copies 10 uA/79 = 127 nA (Vgs about 1.12 V at tt); 79,
* not 80, makes up the ~1% that the splitters lose (their output and dump drains sit at VDD/2 and VDD)
XM0A IB IB IBM VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=79 mult=79 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0B IBM IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=79 mult=79 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit cells: m = 2^k stacked units, one mismatch draw per instance (upper, lower) with sigma scaled by
* mult = m (a binary cell's statistics); the same unit in every bit, the diode and the fixed cell, so the
* ratios hold at every corner
XC0A D0 IB M0 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0B M0 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1A D1 IB M1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1B M1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2A D2 IB M2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2B M2 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3A D3 IB M3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3B M3 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4A D4 IB M4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4B M4 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5A D5 IB M5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5B M5 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6A D6 IB M6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6B M6 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7A D7 IB M7 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7B M7 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* fixed mid-code cell, 128 stacked units, through an always-on copy of the MSB switch (W = 16) so its drain
* sits like the MSB's; its mismatch moves only the zero code, which the calibration takes out
XCFA DF IB MF VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCFB MF IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF XP VDD DF VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
* half-LSB cell: two stacked units in series (four devices, a unit of twice the length): about Iu/2; its
* accuracy only sets the rounding point
XCH1 DH IB DH1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH2 DH1 IB DH2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH3 DH2 IB DH3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH4 DH3 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH XP HALF DH VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:31 splitters (common gate VSPL): one unit to the output, 31 to VDD; L = 8 keeps the division
* ratio near W ratio although the drains sit at VDD/2 and VDD; the units run in weak inversion, so the
* output unit's area (W=4 L=8, 32 um2) sets the zero-code mismatch (W=2 L=4 gave sigma 8 LSB at code 128)
XOP IOP VSPL XP VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP VDD VSPL XP VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=31 mult=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON ION VSPL XN VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN VDD VSPL XN VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 m=31 mult=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias: 16 stacked units (2 uA) into a PMOS diode of 4 units (0.5 uA per unit, W=1 L=8: moderate inversion)
XNBA NB IB NBM VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBB NBM IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB NB NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CM cancel: 0.5 uA into each output (= the fixed 128-unit sink seen through the splitter)
XPCP IOP NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCN ION NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* splitter gate: 1 uA into a long narrow diode, VSPL about 1.8 V: XN sits at 0.60-0.85 V at tt from code 255
* to code 1 (0.46 V at code 255, ff_cold), XP at 0.64 V (cells saturated, switches in triode as intended), and
* the output units stay saturated down to IOP = ION = 1.5 V
XPS VSPL NB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND VSPL VSPL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trimdac
