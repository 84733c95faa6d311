* ota2s: fully differential two-stage Miller OTA, PMOS input, continuous-time CMFB to CMREF; int1's amplifier.
* Ports: VDD VSS IB INP INN OUTP OUTN CMREF (as ota). OUTP-OUTN = A(INP-INN); (OUTP+OUTN)/2 held at CMREF.
* Why two stages: in the loop int1's output carries the whole output signal (R3 = Rfb3 in int2), so the
* gain error is 5/A1 with A1 loaded by int2's 200 k; the folded cascode (ota) gives 39.5 dB there. Here
* the first stage gives gm1 x ~0.5 Mohm (~45 dB) and the common-source second stage gm2 x (ro || 200 k)
* (~35 dB): 74.7-82.5 dB loaded over the corners, 73.7-80.9 dB with the outputs at +-1.5 V a side.
* Stage 1: PMOS pair (40 uA tail) into NMOS loads whose gates sit at M, the midpoint of two 2 Mohm
* resistors across the stage's outputs X and Y (bypassed by 0.3 pF each): for the difference the loads are
* current sources, for the common mode diodes, so X and Y self-bias at the loads' Vgs, which is also the
* gate voltage of the second stage; the second-stage NMOS are 3.5x copies of the loads (same L and finger).
* Stage 2: NMOS common source (72 uA each) with PMOS sources that the CMFB sets; 4.6 pF Miller capacitors
* with 4.65 kohm nulling resistors (zero in the left half plane, near the output pole).
* CMFB: the outputs' CM (ota2s_cms) against CMREF on an NMOS pair whose CMREF-side drain is the diode that
* the PMOS output sources copy (1:7): output CM high -> less current there -> the sources pull less.
* Budget (tt, 5 V): tail 40 uA, second stage 2 x 72 uA, CMFB 20 uA, bias leg 10 uA (+10 uA IB from the
* bias block): 225 uA from VDD (218-227 uA over the corners). 17 MOSFETs.
* Figures (the int1 bench, in int1's network loaded by int2's R3/R4): design notes, "Session 2: int1's
* two-stage OTA".
.subckt ota2s VDD VSS IB INP INN OUTP OUTN CMREF
* the CMFB loop is split at the sense node (the gate of XM12) so that a bench can break it there
XCORE VDD VSS IB INP INN OUTP OUTN CMREF SNS ota2s_core
XSNS VSS OUTP OUTN SNS ota2s_cms
.ends ota2s

* ota2s_cms: CM sense of the outputs, as in ota. 3 Mohm each (0.35 um poly, ~8600 sq): 15x int2's 200 k,
* so the sense costs about 0.5 dB of gain; 0.48 pF across each makes the divider capacitive above ~100 kHz,
* so the sense node follows the bridge's 250 kHz square and the CM loop's crossover (7-15 MHz).
.subckt ota2s_cms VSS OUTP OUTN SNS
XRS1 OUTP SNS VSS sky130_fd_pr__res_high_po_0p35 l=3015
XRS2 OUTN SNS VSS sky130_fd_pr__res_high_po_0p35 l=3015
XCS1 OUTP SNS sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3
XCS2 OUTN SNS sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3
.ends ota2s_cms

* ota2s_core: everything but the CM sense; SNS is the CMFB pair's sense gate.
.subckt ota2s_core VDD VSS IB INP INN OUTP OUTN CMREF SNS

* ---- bias from IB = 10 uA (0 A while EN is low: then every branch below is off) ----
* IB ends in a diode as in ota: L = 2 to match the NMOS mirrors, Vgs about 1.1 V (inside bias's window)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 copy of IB pulls 10 uA out of the PMOS diode that sets VBP
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS reference diode, 10 uA; W = 10 keeps the tail's vdsat at 0.24-0.28 V (the tail has 0.8 V at ss_cold)
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- first stage ----
* tail 40 uA = 4 x XMB2; L = 2 for output resistance (input CM rejection: the summing nodes carry
* +-0.3 V of CM from the bridge square)
XM1 TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2 ad=8.7 as=8.7 pd=60.44 ps=60.44
* input pair 20 uA each, weak inversion (gm/Id ~ 19, gm1 ~ 0.38 mS); W = 160 for the offset: the pfet's
* 12 mV.um Vth sigma gives 1.3 mV for the pair (with W = 80 the OTA's offset sigma was 2.5 mV); MOS gates:
* no input current for the trim DAC's nA. INP's drain X drives the second stage that gives OUTP.
XM2 X INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=160 nf=8 ad=26.1 as=26.1 pd=180.33 ps=180.33
XM3 Y INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=160 nf=8 ad=26.1 as=26.1 pd=180.33 ps=180.33
* NMOS loads 20 uA, gates at M: L = 2 and strong inversion (gm ~ 0.13 mS, a third of gm1) so that their
* Vth mismatch counts a third at the input; 5 um fingers like XM6/XM7, which copy them
XM4 X M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=2 ad=2.18 as=2.18 pd=15.44 ps=15.44
XM5 Y M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=2 ad=2.18 as=2.18 pd=15.44 ps=15.44
* CM sense of the first stage: 2 x 2 Mohm (0.35 um poly) across X-Y, three times the stage's own output
* resistance (~0.67 Mohm), so they cost about 2.5 dB of gain; the DC path that makes XM4/XM5 diodes for the CM
XRM1 X M VSS sky130_fd_pr__res_high_po_0p35 l=2000
XRM2 Y M VSS sky130_fd_pr__res_high_po_0p35 l=2000
* 0.3 pF across each resistor: M follows X/Y's CM at MHz. Without them (M has ~90 fF of gates) the
* first stage's CM loop had 52 deg of margin (a pole at M against the Miller capacitance on X/Y); with
* them 102-107 deg over the corners (scratch loop break at M)
XCM1 X M sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCM2 Y M sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* ---- second stage ----
* NMOS common source, 3.5 x the loads (7 fingers of 5 um, L = 2): 72 uA at tt; gm2 ~ 0.47 mS sets the
* output pole, and 72 uA against the 12.5 uA that the bridge square pushes through C1 and the 7.5 uA that
* int2's 200 k draws at 1.5 V: class A with room; vdsat 0.17-0.22 V.
XM6 OUTP X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=35 nf=7 ad=5.8 as=5.8 pd=40.33 ps=40.33
XM7 OUTN Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=35 nf=7 ad=5.8 as=5.8 pd=40.33 ps=40.33
* PMOS sources, 7 x the CMFB diode XM13 (14 fingers of 5 um, L = 2): the CMFB sets their current; their
* current is what the CM loop moves (G_cm = 7 x gm(XM11) / 2 ~ 0.7 mS a side), which holds the output CM
* ripple from the bridge square (with 2 x 56 uA it was 74 mV at tt, now 54); vdsat 0.23-0.27 V
XM8 OUTP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=70 nf=14 ad=10.88 as=10.88 pd=75.31 ps=75.31
XM9 OUTN VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=70 nf=14 ad=10.88 as=10.88 pd=75.31 ps=75.31

* ---- Miller compensation ----
* nulling resistors 4.65 kohm at tt (1.41 um poly, 19 um): about 2/gm2, a left-half-plane zero near the output
* pole. On the schematic 2.6 kohm gave 72-90 deg, 4.1 kohm 94-105 deg but a shelf of |T| just under 0 dB
* that moved the crossover at ss_cold to 26 MHz; 3.3 kohm (13 um) was kept until the drawn cell's wiring
* (about 0.5 pF on X and Y, 0.8 pF on SA/SB besides C1) left 55 deg at the hot crossings with 4.5 V and
* low poly: 19 um gives 67.4-83.4 deg over the four corners and five crossings on the extraction (88.4-103.5
* on the schematic at the four corners); more length moves the zero lower, which costs margin at cold with
* high poly (20 um: 68.9 deg at ff_cold_rchigh). Design notes, "Session 5: int1 phase margin at the hot
* crossings".
XRZ1 X ZP VSS sky130_fd_pr__res_high_po_1p41 l=19
XRZ2 Y ZN VSS sky130_fd_pr__res_high_po_1p41 l=19
* Miller capacitors 4.6 pF (48 um square MIM): with 3.3 kohm on the schematic, loop crossover 8-16 MHz, PM
* 84-103 deg over the corners in int1's network (4.0 pF: 67-84 deg with 2.6 kohm, 78-95 deg with 3.3 kohm);
* with 4.65 kohm on the extraction, crossover 8.3-24 MHz
XCC1 ZP OUTP sky130_fd_pr__cap_mim_m3_1 W=48 L=48
XCC2 ZN OUTN sky130_fd_pr__cap_mim_m3_1 W=48 L=48

* ---- common-mode feedback ----
* CMFB tail 20 uA = 2 x IB (NMOS, straight from the IB diode)
XM10 CT IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB pair 10 uA each, wide (weak inversion, gm/Id ~ 20): the CM loop's transconductance is the output
* sources' current times this gm/Id over 2; NMOS, so that the CMREF side can feed the PMOS diode directly
* (one mirror pole in the CM loop)
XM11 VCP CMREF CT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad=7.25 as=7.25 pd=50.36 ps=50.36
XM12 VCD SNS CT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 ad=7.25 as=7.25 pd=50.36 ps=50.36
* diode of the CMREF side, 10 uA, copied 1:7 by XM8/XM9 (same 5 um fingers, L = 2)
XM13 VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=2 ad=2.18 as=2.18 pd=15.44 ps=15.44
* dummy diode on the sense side: both pair drains sit at the same voltage (no systematic CM offset)
XM14 VCD VCD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=2 ad=2.18 as=2.18 pd=15.44 ps=15.44
.ends ota2s_core
