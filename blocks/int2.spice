* int2: inner integrator of the double-feedback loop.
* Ports: VDD VSS IB INP INN VH FBP FBN RST OP ON
* INP -> R3 -> SA, INN -> R4 -> SB, FBN -> Rfb3 -> SA, FBP -> Rfb4 -> SB, C3 ON-SA, C4 OP-SB,
* ota(+in SA, +out OP, CMREF = VH: the triangle's reference, so int2's output CM follows it).
* R3 = R4 = Rfb3 = Rfb4 = 200 k, C3 = C4 = 33 pF (tau3 = 6.6 us). RST high shorts C3 and C4.
* Split like int1: int2_net holds everything but the OTA, so a bench can break the loops at its inputs.
.subckt int2 VDD VSS IB INP INN VH FBP FBN RST OP ON
XNET VDD VSS INP INN FBP FBN RST OP ON SA SB int2_net
XOTA VDD VSS IB SA SB OP ON VH ota
.ends int2

* int2_net: network, reset switches and their inverter; SA/SB are the summing nodes.
.subckt int2_net VDD VSS INP INN FBP FBN RST OP ON SA SB
* RSTB = not RST
XNI1 RSTB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI1 RSTB RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* network: res_high_po 2.85 um, the same 50 k unit as int1; every resistor is 4 units in series
* (200 k, ~5000 um2), matched like int1's network for PSRR
XR3a INP R3m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR3b R3m1 R3m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR3c R3m2 R3m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR3d R3m3 SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR4a INN R4m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR4b R4m1 R4m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR4c R4m2 R4m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XR4d R4m3 SB VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF3a FBN F3m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF3b F3m1 F3m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF3c F3m2 F3m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF3d F3m3 SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF4a FBP F4m1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF4b F4m1 F4m2 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF4c F4m2 F4m3 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XRF4d F4m3 SB VSS sky130_fd_pr__res_high_po_2p85 l=437.7
* C3, C4 = 33 pF as 8 MIM units of 4.125 pF (45.27 um square) each
XC30 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC31 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC32 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC33 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC34 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC35 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC36 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC37 ON SA sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC40 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC41 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC42 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC43 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC44 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC45 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC46 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
XC47 OP SB sky130_fd_pr__cap_mim_m3_1 W=45.27 L=45.27
* reset: RST high shorts C3 and C4 (about 3 k: tau 0.1 us)
XNR3 ON RST SA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR3 ON RSTB SA VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR4 OP RST SB VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR4 OP RSTB SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends int2_net
