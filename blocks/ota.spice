* ota: fully differential folded-cascode OTA, PMOS input, continuous-time CMFB to CMREF.
* Ports: VDD VSS IB INP INN OUTP OUTN CMREF. OUTP-OUTN = A(INP-INN); (OUTP+OUTN)/2 held at CMREF.
* Budget (tt, 5 V): tail 80 uA, two output branches 2 x 45 uA, CMFB 40 uA, bias legs 30 uA
* (+10 uA IB from the bias block): 246 uA from VDD at tt. 23 MOSFETs.
* CMFB: outputs averaged by two 3 Mohm poly resistors (each bypassed by 0.5 pF so the sense node
* follows at MHz), compared with CMREF by a PMOS pair; the CMREF-side current (diode XM15) sets the
* NMOS fold sinks. The CM transconductance, (gm/Id of the pair) x I_sink/2 ~ 0.6 mS per side, is what
* holds the output CM ripple (71 mV pp at tt) against the +-12.5 uA bridge square that Rfb injects.
* First-cut figures at tt (benches/int1.sp, int2.sp): DC gain 62.5 dB with gate loads (int2), 39.5 dB
* loaded by int2's 200 k (int1); loop unity-gain 13-15 MHz with PM >= 90 deg; CM loop 14-15 MHz, PM >= 68 deg.
.subckt ota VDD VSS IB INP INN OUTP OUTN CMREF
* the CMFB loop is split at the sense node (the gate of XM14) so that a bench can break it there
XCORE VDD VSS IB INP INN OUTP OUTN CMREF SNS ota_core
XSNS VSS OUTP OUTN SNS ota_cms
.ends ota

* ota_cms: CM sense of the outputs. 3 Mohm each (0.35 um poly, ~8500 sq) so the OTA's unloaded gain
* stays above 60 dB; 0.5 pF across each makes the divider capacitive above ~100 kHz, so the sense
* node follows the outputs at the bridge's 250 kHz square and beyond.
.subckt ota_cms VSS OUTP OUTN SNS
XRS1 OUTP SNS VSS sky130_fd_pr__res_high_po_0p35 l=3015
XRS2 OUTN SNS VSS sky130_fd_pr__res_high_po_0p35 l=3015
XCS1 OUTP SNS sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3
XCS2 OUTN SNS sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3
.ends ota_cms

* ota_core: everything but the CM sense; SNS is the CMFB pair's sense gate.
.subckt ota_core VDD VSS IB INP INN OUTP OUTN CMREF SNS

* ---- bias from IB = 10 uA ----
* IB ends in a diode: L = 2 for matching to the mirrors, Vgs about 1.07 V (inside bias's 0.7-1.2 V window)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 copy of IB pulls 10 uA out of the PMOS diode that sets VBP
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS reference diode, L = 2 like every PMOS current source (Vsg about 1.47 V, vdsat 0.39 V)
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy of IB through a narrow PMOS diode: VPC about VDD-1.9 V leaves ~0.4 V across XM10/XM11
XMB3 VPC IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 VPC VPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA from VBP into a narrow NMOS diode: VNC about 1.45 V leaves ~0.4 V across XM4/XM5
XMB5 VNC VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB6 VNC VNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- input stage ----
* tail 80 uA = 8 x XMB2; L = 2 for output resistance (input CM rejection)
XM1 TAIL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=40 nf=2 ad=8.7 as=8.7 pd=60.44 ps=60.44
* input pair 40 uA each: wide for gm (~0.45 mS, moderate inversion) and low 1/f noise; INP's drain
* feeds the fold that drives OUTN (INP up: less current into FA, the cascode pulls OUTN down)
XM2 FA INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=80 nf=4 ad=14.5 as=14.5 pd=100.36 ps=100.36
XM3 FB INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=80 nf=4 ad=14.5 as=14.5 pd=100.36 ps=100.36

* ---- folded cascode ----
* fold sinks 85 uA (40 input + 45 branch) = 4.25 x XM15: the CMFB sets them; L = 2 for output resistance;
* the branch current (45 uA) sets the CM transconductance, and is 3.6x the injected 12.5 uA
XM4 FA VCMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=34 nf=2 ad=7.4 as=7.4 pd=51.4 ps=51.4
XM5 FB VCMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=34 nf=2 ad=7.4 as=7.4 pd=51.4 ps=51.4
* NMOS cascodes 45 uA: L = 1 for speed (fold pole several hundred MHz), gm*ro ~ 200
XM6 OUTN VNC FA VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM7 OUTP VNC FB VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS cascodes 45 uA, L = 1
XM8 OUTN VPC PA VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM9 OUTP VPC PB VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS branch sources 45 uA = 4.5 x XMB2; swing up to about VDD-0.8 V
XM10 PA VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=22.5 ad=6.53 as=6.53 pd=45.58 ps=45.58
XM11 PB VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=22.5 ad=6.53 as=6.53 pd=45.58 ps=45.58

* ---- common-mode feedback ----
* CMFB tail 40 uA = 4 x XMB2
XM12 CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* CMFB pair 20 uA each, wide (weak inversion, gm/Id ~ 16) because the CM loop transconductance is
* (gm/Id)*I_sink/2: it alone sets the output CM ripple that the bridge square leaves
XM13 VCMC CMREF CT VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=120 nf=4 ad=21.75 as=21.75 pd=150.36 ps=150.36
XM14 VCMD SNS CT VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=120 nf=4 ad=21.75 as=21.75 pd=150.36 ps=150.36
* dummy diode on the sense side: both pair drains sit at the same voltage, so the pair has no systematic
* offset (with XM14's drain on VSS the output CM sat 6 mV above CMREF)
XM16 VCMD VCMD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode of the CMREF side, 20 uA; outputs high -> more current here -> fold sinks pull them down
XM15 VCMC VCMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMREF held by a 1 pF + 1 pF capacitive copy of the VDD/2 divider: int2's VH comes through ~150 k with no
* bypass, and the tail node CT couples into it through XM13's gate (140 fF); without these the CM loop of
* int2 lost 9 deg and its ripple grew by 30 mV. Half to VDD, half to VSS, so VH still follows VDD/2 at
* every frequency (DR1: the triangle and int2 must see the same supply ripple).
XCR1 CMREF VDD sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCR2 CMREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* output load caps 4 pF each: set the differential and CM unity-gain frequencies (13-20 MHz over the
* corners) well below the fold and CMFB-mirror poles (3 pF left the CM loop 61 deg at ff_cold)
XCL1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XCL2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
.ends ota_core
