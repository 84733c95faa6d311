* A small integrator network in the form of int1 (R1 as two chains in parallel), for tests of
* scripts/netlist.py.
.subckt intx VDD VSS INP INN FBP FBN OP ON
XR1A tp r1m VSS sky130_fd_pr__res_high_po_5p73 l=100
XR1B r1m sa VSS sky130_fd_pr__res_high_po_5p73 l=100
XR1C tp r1n VSS sky130_fd_pr__res_high_po_5p73 l=100
XR1D r1n sa VSS sky130_fd_pr__res_high_po_5p73 l=100
XR2A tn r2m VSS sky130_fd_pr__res_high_po_5p73 l=100
XR2B r2m sb VSS sky130_fd_pr__res_high_po_5p73 l=100
XRF1 FBN f1m VSS sky130_fd_pr__res_high_po_5p73 l=400
XRF2 f1m sa VSS sky130_fd_pr__res_high_po_5p73
+ l=400
XRF3 FBP f2m VSS sky130_fd_pr__res_high_po_5p73 l=400
XRF4 f2m sb VSS sky130_fd_pr__res_high_po_5p73 l=400
XC1 ON sa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2 ON sa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC3 OP sb sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC4 OP sb sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XSW1 INP tp VDD VSS tgate
XSW2 INN tn VDD VSS tgate
.ends intx
