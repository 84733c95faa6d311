* int1: outer integrator of the double-feedback loop.
* Ports: VDD VSS IB IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON
* INP -> Tsw -> R1 -> SA, INN -> Tsw -> R2 -> SB, FBN -> Rfb1 -> SA, FBP -> Rfb2 -> SB, C1 ON-SA, C2 OP-SB,
* ota2s(+in SA, +out OP, CMREF = VCM), trimdac IOP -> SA, ION -> SB, HALF = not RUN.
* d(OP-ON)/dt = [(INP-INN)/R1 - (FBP-FBN)/Rfb + I(IOP) - I(ION)]/C1; in the loop OUTP-OUTN = 4(INP-INN).
* R1 = R2 = 50 k, Rfb = 200 k, C = 40 pF (tau1 = Rfb*C = 8 us).
* The amplifier is the two-stage ota2s, not int2's folded cascode: int1's output carries the whole output
* signal (int2 has R3 = Rfb3), so its summing nodes err by Vout/A1 and the driver's gain by 5/A1; ota2s
* gives A1 of about 80 dB loaded by int2's 200 k (ota gave 39.5 dB, gain 3.78 instead of 4).
* The cell is split in two so that a bench can break the OTA's loops at its input gates: int1_net holds
* everything but the OTA; int1 joins int1_net and ota2s.
.subckt int1 VDD VSS IB IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON
XNET VDD VSS IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON SA SB int1_net
XOTA VDD VSS IB SA SB OP ON VCM ota2s
.ends int1

* int1_net: switches, network, reset, trim DAC and local logic of int1; SA/SB are the summing nodes.
.subckt int1_net VDD VSS IBD INP INN VCM FBP FBN RUN BREN RST B0 B1 B2 B3 B4 B5 B6 B7 OP ON SA SB
* ---- local logic (5 V, minimum-size: static loads only) ----
* RUNB = not RUN (series-switch PMOS gates, and the DAC's HALF: the half cell is on while RUN is low)
XNI1 RUNB RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1 RUNB RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* BRENB = not BREN; SH = BREN and not RUN = NOR(RUN, BRENB): shunt leg on; SHB its complement
XNI2 BRENB BREN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI2 BRENB BREN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 SH RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 SH BRENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 SHM RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO2 SH BRENB SHM VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI3 SHB SH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI3 SHB SH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RSTB = not RST for the reset switches
XNI4 RSTB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI4 RSTB RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- input T-switches ----
* series legs: transmission gates closed while RUN; N 20 um / P 60 um gives Ron 94-107 ohm over 1.8-3.2 V
* (0.2% of R1: gain -0.2%, inside the +-3% gain row; its 13 ohm swing is 0.026% of R1, for distortion;
* with N 10 / P 20 it was 215-260 ohm); both legs alike
XNSP INP RUN XP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPSP INP RUNB XP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 ad=17.4 as=17.4 pd=121 ps=121
XNSN INN RUN XN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPSN INN RUNB XN VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=60 ad=17.4 as=17.4 pd=121 ps=121
* shunt legs: R1/R2's outer end to VCM while BREN and not RUN (a few kohm in series with 50 k is harmless)
XNHP XP SH VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHP XP SHB VCM VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNHN XN SH VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHN XN SHB VCM VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- network: res_high_po 2.85 um, one 50 k unit (437.7 um, 154 sq, 1250 um2) throughout ----
* R1, R2 = 50 k as (2 units in series) || (2 units in series); Rfb1, Rfb2 = 200 k as 4 units in series:
* gain Rfb/R1 = 4 is a ratio of like units, each resistor is 4 units (~5000 um2) for common centroid later
XR1a XP R1m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR1b R1m1 SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR1c XP R1m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR1d R1m2 SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR2a XN R2m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR2b R2m1 SB VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR2c XN R2m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR2d R2m2 SB VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF1a FBN F1m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF1b F1m1 F1m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF1c F1m2 F1m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF1d F1m3 SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF2a FBP F2m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF2b F2m1 F2m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF2c F2m2 F2m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF2d F2m3 SB VSS sky130_fd_pr__res_high_po_2p85 l=437.7
* C1, C2 = 40 pF as 8 MIM units of 5 pF (49.85 um square) each, for common centroid later
XC10 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC11 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC12 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC13 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC14 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC15 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC16 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC17 ON SA sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC20 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC21 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC22 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC23 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC24 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC25 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC26 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XC27 OP SB sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
* ---- reset: RST high shorts C1 and C2 (tau = 40 pF x ~3 k = 0.12 us, well inside one 4 us clock) ----
XNR1 ON RST SA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR1 ON RSTB SA VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2 OP RST SB VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 OP RSTB SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- trim DAC: IOP into SA, ION into SB, HALF = not RUN ----
XDAC VDD VSS IBD B0 B1 B2 B3 B4 B5 B6 B7 RUNB SA SB trimdac
.ends int1_net
