* pwmcmp: continuous PWM comparator (achene-bridge), OUT = VDD while INP > INN.
* Complementary input: an nfet pair (works from ~1.2 V up) and a pfet pair (works up to ~VDD-1.3 V)
* cover VH +- 1.2 V at VDD = 4.5 V (1.05 .. 3.45 V). Their drain currents are summed by current
* mirrors at two low-impedance diode nodes (no cascode bias needed):
*   PD1 carries I_N1 + I_P2 (the "INP high" currents), ND1 carries I_P1 + I_N2 ("INP low"),
* and the high-impedance node O compares a pfet copy of PD1 with an nfet copy of ND1. With only one
* pair on (either end of the range) the comparison still balances at INP = INN. Two inverters square
* O up to a 5 V edge for the hbridge's mux. No hysteresis (the inputs are a ramp and a slow signal).
* Ports: VDD VSS IB INP INN OUT. IB: 10 uA in, ended in a diode-connected nfet. ~150 uA at tt.
.subckt pwmcmp VDD VSS IB INP INN OUT

* ---- bias ----
* IB diode 10 uA, W/L = 5/1
XMb0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nfet tail 30 uA (3x)
XMtn TN IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 10 uA into the pfet diode, pfet tail 30 uA (3x)
XMb1 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtp TP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- input pairs, minimum L for speed; W set for moderate inversion at 15 uA each ----
XMn1 PD1 INP TN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMn2 PD2 INN TN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMp1 ND1 INP TP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
XMp2 ND2 INN TP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87

* ---- summing diodes and cross mirrors (1:1; L = 1 um for output resistance at O: the gain of the
* current comparison, ~35 V/V with L = 0.5 um, left O near the inverter's threshold at 20 mV) ----
* pfet diodes on the nfet pair's drains
XMpd1 PD1 PD1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=8.7 as=8.7 pd=60.44 ps=60.44
XMpd2 PD2 PD2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2 ad=4.35 as=4.35 pd=30.43 ps=30.43
* nfet diodes on the pfet pair's drains
XMnd1 ND1 ND1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=4.35 as=4.35 pd=30.43 ps=30.43
XMnd2 ND2 ND2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ND2's current (I_P2) pulled out of PD1; PD2's current (I_N2) pushed into ND1
XMx1 PD1 ND2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMx2 ND1 PD2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=2 ad=4.35 as=4.35 pd=30.43 ps=30.43

* ---- decision node O: up = I_N1 + I_P2, down = I_P1 + I_N2 (1:1 copies of PD1 and ND1) ----
XMou O PD1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=2 ad=8.7 as=8.7 pd=60.44 ps=60.44
XMod O ND1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=20 nf=2 ad=4.35 as=4.35 pd=30.43 ps=30.43

* ---- output: two inverters; the first small (O's load), the second sized for the hbridge's mux ----
XMi1n O1 O VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p O1 O VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2p OUT O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pwmcmp
