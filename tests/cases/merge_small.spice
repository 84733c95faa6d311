* A small flat netlist in the form of Magic's extraction of int1, for tests of scripts/merge_extracted.py.
.subckt cellx VDD VSS IB D7 G OUT
X0 D7 IB m7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=16
X1 D7 IB m7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=16
X2 m7 IB D7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=16
X3 D7 G m7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=16
X4 D7 IB m7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X5 D7 IB m7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=8
X6 D7 IB m7 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=16
X7 OUT sa sky130_fd_pr__cap_mim_m3_1 l=49.85 w=49.85
X8 OUT sa sky130_fd_pr__cap_mim_m3_1 l=49.85 w=49.85
X9 sa OUT sky130_fd_pr__cap_mim_m3_1 l=49.85 w=49.85
X10 sa r1 VSS sky130_fd_pr__res_high_po_2p85 l=437.7
X11 r1 sa VSS sky130_fd_pr__res_high_po_2p85 l=437.7
X12 r1 OUT VSS sky130_fd_pr__res_high_po_2p85 l=437.7
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=2.5k
+ ps=1.29 w=1 l=16
Cw0 D7 VSS 1.5e-15
Cw1 VSS D7 2.5e-15
Cw2 OUT sa 2.0e-13
Cw3 G IB 3e-17
.ends cellx
