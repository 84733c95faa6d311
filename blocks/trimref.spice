* trimref: the trim DAC's unit current, the bandgap's VBG over a res_high_po like int1's Rfb (R2-4).
* Ports: VDD VSS IB VBG IOUT
* Function: IOUT sources IREF = 2 x VBG/RREF into the trim DAC's IB diode (int1's IBD): 10.0 uA at tt
* (9.0 ss_cold, 8.3 ss_hot, 12.0 ff_cold: the poly's corner and temperature, as Rfb's); off (leakage
* only) while IB is absent, so it turns on and off with the bias block's IB7, whose 10 uA it takes as
* its own bias. VBG drives the amplifier's gate only (bgr's VBG is a 170 k source).
* Why: the DAC's step at int1's output is ILSB x Rfb. From the constant-gm IB7 it drifted about 1.7
* times from -40 to 125 C (architecture, Revision 2, "Trim over temperature and supply"). With
* IREF = 2 VBG/RREF and RREF of the same poly at the same width as Rfb's units (res_high_po_2p85), the
* step is (the DAC's ratio) x 2 VBG x Rfb/RREF: the poly's sheet resistance, temperature coefficient
* and corner cancel. Left: VBG's bow (0.4 %) and the DAC's own ratio (0.43 % from -40 to 125 C):
* 0.62-0.66 % over -40..125 C at the four corners (benches/trimref.sp, schematic).
* How: a V/I converter. A pfet-input amplifier (first stage) and a common-source nfet (second stage,
* Miller-compensated) drive the gate Y of the follower MNG, which holds RREF's top VR at VBG; MNG's
* drain current VBG/RREF is the master of a wide-swing cascoded pfet mirror, whose copy of twice the
* master is IOUT. The follower's own stage has no voltage gain, so the loop is the two-stage
* amplifier's: one dominant pole (CC across MNF), RZ takes the right-half-plane zero away. Loop gain
* 94-103 dB at 1 Hz, 0.55-1.02 MHz unity gain, 84-87 deg of phase margin at the four corners
* (benches/trimref.sp, loop broken at the amplifier's feedback gate).
* (First cut, design notes "trim reference": the amplifier's output drove an nfet that sank the
* master directly, RREF fed by a mirror copy: a second gain stage of about 12 into RREF's 247 k, and
* with 1 pF from X to VSS the loop crossed unity at 4.7 MHz with -12 deg of margin at tt.)
* The cell is split so that a bench can break the loop at the amplifier's feedback gate:
* trimref_core takes that gate as FB and RREF's top as VR; trimref joins them.
* Start-up: none of its own. The amplifier is biased from IB, not from its output, so with VBG present
* and VR at 0 it drives Y up and the loop comes up (1.2-2.7 us after EN at the corners, the bias's own
* start included); with VBG absent IOUT stays near 0 until the bandgap starts. During the bandgap's
* start-up overshoot (to 1.8-3.0 V for about 1 us) VR follows up to about 2.9 V: IOUT up to about 2.4
* times its value for that time, into the DAC while int1 is held reset.
* Off: DIS (an nfet copy of IB against a 1 uA pfet pull-up) is high while IB is absent and MNOFF holds
* Y at VSS: the follower is off, so is the master and every copy. No current flows in the cell then.
* Supply current with IOUT: 24.5 uA at tt (IB's 10 uA not counted; 19-28 uA at the corners).
.subckt trimref VDD VSS IB VBG IOUT
XCORE VDD VSS IB VBG VR VR IOUT trimref_core
.ends trimref

.subckt trimref_core VDD VSS IB VBG FB VR IOUT
* ---- bias from IB (10 uA from the bias block's IB7): the tail, the second stage, the cascode line ----
* MNB: the IB diode, W/L = 4/2 as the other blocks' diodes (1.09-1.12 V)
XMNB  IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNT: a quarter of IB (2.5 uA at tt) into the pfet diode MPT, which MPTL and MPY copy
XMNT  VTP  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT  VTP  VTP  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNC: an eighth of IB (1.25 uA) through two stacked pfet diodes MPCB1/MPCB2, W/L = 8/1 (the cascodes'
* unit, near weak inversion): VGC sits two such drops below VDD, so the mirror's lower devices keep
* 0.82-1.07 V and its cascodes 0.40-0.45 V at the four corners. Both are near threshold drops, so they
* track over temperature; one weak diode (W/L = 1/8, strong inversion) left the master 0.23 V at
* ss_cold and its cascode 0.29 V at ss_hot (its overdrive grew with the temperature and with IB's 1.8x)
XMNC  VGC  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCB1 CB1 CB1  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMPCB2 VGC VGC  CB1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
* ---- first stage: pfet pair, nfet mirror load, output X ----
* MPTL: the tail, a copy of MPT (2.5 uA); the pair's sources sit at 2.34-2.51 V, 2 V under VDD at 4.5 V
XMPTL VTL  VTP  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MI1 (FB) and MI2 (VBG): W/L = 8/4 at 1.25 uA, near weak inversion; bodies on the tail (own well), so
* the pair keeps its Vgs with the inputs at 1.23 V. FB on the diode side: FB rising lowers D1 and so
* the load's pull on X, X rises, MNF pulls Y down and the follower lowers VR. Their offset reaches
* IOUT as offset/VBG (1 mV is 0.08 %) and is a constant: it moves the span, not its drift.
XMI1  D1   FB   VTL  VTL sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2  X    VBG  VTL  VTL sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MNL1/MNL2: W/L = 2/8, strongly inverted at 1.25 uA, long for output resistance
XMNL1 D1   D1   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 X    D1   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- second stage: MNF (two MNL units at MPY's 2.5 uA, twice their current: X rests at D1, so the
* amplifier has no systematic offset; VR - VBG is -0.02 to -0.09 mV), load MPY (a copy of MPT) ----
XMPY  Y    VTP  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNF  Y    X    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CC: Miller capacitor Y -> X, 2 pF (31.6 x 31.6 um MIM): unity gain at gm1/(2 pi CC), 0.55-1.02 MHz;
* 1 pF gave 1.5-1.7 MHz and 55-80 deg at tt. RZ in series, 71 k of res_high_po_0p69, about 1/gm of
* MNF (68 k at tt): the right-half-plane zero goes; without RZ the margin was 41 deg at tt
XCC   CZ   X    sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XRZ   Y    CZ   VSS sky130_fd_pr__res_high_po_0p69 l=150
* MNOFF: holds Y at VSS while DIS is high (IB absent)
XMNOFF Y   DIS  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- follower: MNG holds VR at VBG; Y sits at 2.39-2.56 V (VR + its Vgs with the body effect); its
* drain is the mirror's input VGP, 1.8-2.8 V above VR. No gate current: the master is exactly VR/RREF ----
XMNG  VGP  Y    VR   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
* ---- wide-swing cascoded pfet mirror: unit W/L = 4/4 (lower) and 4/1 (cascode) at 2.5 uA ----
* MPM/MPMC: the master, two units (5 uA); MPM's gate on the cascode's drain VGP
XMPM  PM   VGP  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMPMC VGP  VGC  PM   VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
* MPO/MPOC: four units (10 uA) to IOUT; the lower devices sit at the master's VSD (the cascodes share
* VGC at one current density), so the ratio holds; IOUT stays cascoded up to about VGC + 0.9 V (2.7 V at
* ss_cold), above the DAC's diode at 1.1-1.2 V
XMPO  PO   VGP  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36
XMPOC IOUT VGC  PO   VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36
* ---- RREF: five res_high_po_2p85 units in series, Rfb's poly and width (int1: 2.85 um, l = 437.7 um
* a unit); l = 432.7 um sets IOUT to 10.0 uA at tt with the kit's typical VBG (1.2357 V): RREF = 247 k.
* The kit's unit is a body with a temperature coefficient and one head without; 1 % of length moves
* the head's share by 0.002 %, so the ratio to Rfb's units holds over temperature ----
XRR1  VR   RR1  VSS sky130_fd_pr__res_high_po_2p85 l=432.7
XRR2  RR1  RR2  VSS sky130_fd_pr__res_high_po_2p85 l=432.7
XRR3  RR2  RR3  VSS sky130_fd_pr__res_high_po_2p85 l=432.7
XRR4  RR3  RR4  VSS sky130_fd_pr__res_high_po_2p85 l=432.7
XRR5  RR4  VSS  VSS sky130_fd_pr__res_high_po_2p85 l=432.7
* ---- enable detector: MDN (half of IB, 5 uA at tt) against MDP1-4 (four minimum-width L = 20 um pfets
* in series, gates on VSS, about 1 uA): DIS at 0.02-0.05 V with IB present, at VDD without it (then
* no current flows: MDN is off) ----
XMDN  DIS  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP1 DIS  VSS  DP1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2 DP1  VSS  DP2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3 DP2  VSS  DP3  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP4 DP3  VSS  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trimref_core
