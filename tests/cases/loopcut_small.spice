* A small two-level cell in the form of int1 (network half and amplifier half), for tests of
* scripts/loopcut.py and benches/int1.py.
.subckt amp VDD VSS IN OUT
XNET VDD VSS IN OUT SA net_half
XA VDD VSS SA OUT amp_core
.ends amp

.subckt net_half VDD VSS IN OUT SA
XR1 IN SA VSS sky130_fd_pr__res_high_po_2p85 l=437.7
XC1 OUT SA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRST OUT RSTB SA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XINV RSTB VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends net_half

.subckt amp_core VDD VSS INP OUTP
XM1 X INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2
XM2 X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4
XM3 OUTP X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 m=2 mult=2
.ends amp_core
