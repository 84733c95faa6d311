* trigen: 250 kHz triangle carrier for the PWM comparators (achene-bridge).
* Active-RC integrator of the 5 V clock CLK (0/VDD) against VH = VDD/2, the unbypassed tap (DR1):
* the ramp current is +-VDD/(2R), so Vpp = VDD*T/(4*R*C) = 0.4*VDD with R*C = 2.5 us at every supply
* (feed-forward, G_PWM = VDD/Vpp = 2.5), and the triangle's mean rides on VH with VDD ripple.
* Slow DC servo (the integrator has no DC path of its own): a proportional T-network TRI-Ra-F-Rb-S
* with its filter capacitor split between VDD and VSS (AC reference VDD/2 without loading VH), plus
* an integral path (gm-C: a small OTA with a 1:16 output, Cs split the same way, Rs into S) that
* absorbs the mean clock current of a duty error ((D-0.5)*VDD/R, 0.5 uA at 45 %).
* Ports: VDD VSS IB CLK VH TRI. IB: 10 uA in, ended in a diode-connected nfet.
.subckt trigen VDD VSS IB CLK VH TRI
* the cell is its core with the amplifier's inverting input (SG) wired to the summing node S;
* the loop-gain bench breaks that wire (trigen_core's S and SG) with a large L and C
Xcore VDD VSS IB CLK VH TRI S S trigen_core
.ends trigen

.subckt trigen_core VDD VSS IB CLK VH TRI S SG

* ---- integrator network ----
* R = 500 k: ramp current 5 uA at 5 V, large against the servo currents (<= 0.5 uA); 0.35 um poly, ~1 k/um
XR CLK S VSS sky130_fd_pr__res_high_po_0p35 l=497
* C = 5 pF: R*C = 2.5 us; 5 pF is ~17x the two comparator inputs, so TRI's load is set by C
XC S TRI sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* ---- proportional servo path: T-network, DC 3 M from TRI to S (crossover ~10 kHz with C) ----
* Ra 1 M, Rb 2 M: filter pole 1/(2*pi*(Ra||Rb)*Cf) ~ 48 kHz cuts the 250 kHz triangle ~5x at F
XRa TRI F VSS sky130_fd_pr__res_high_po_0p35 l=995
XRb F S VSS sky130_fd_pr__res_high_po_0p35 l=1990
* Cf = 2 x 2.5 pF, one half to each rail: F's AC reference is VDD/2, as VH's is, and VH is not loaded
XCf1 F VDD sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
XCf2 F VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

* ---- integral servo path: 5T-like OTA, F vs VH, output divided 1:16 into Cs, Rs into S ----
* tail 0.5 uA (1:20 of IB): weak-inversion pair, gm ~7 uS, /16 at the output ~0.45 uS
XMit TS IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: long L for low offset in the servo; W=4 keeps it in weak inversion at 0.25 uA
XMi1 D1 F TS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2 D2 VH TS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode loads W/L=4/2; the outputs W/L=1/8 copy 1/16 of each branch
XMd1 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd2 D2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo1 VI D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 D3 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 nfet mirror turns branch 2's copy into a sink at VI: I(VI) = (I1 - I2)/16
XMo3 D3 D3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4 VI D3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cs = 2 x 5 pF, split to the rails like Cf; integral zero ~ (2/3)*gm*(Ra+Rb)/(Cs*Rs) below crossover
XCs1 VI VDD sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCs2 VI VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
* Rs = 2 M: 0.5 uA of duty correction needs VI - VH = 1 V, inside VI's range (0.3 .. VDD-0.3 V)
XRs VI S VSS sky130_fd_pr__res_high_po_0p35 l=1990

* ---- bias ----
* IB diode 10 uA, W/L=5/1 (Vgs ~1 V)
XMb0 IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA into the pfet diode that sets the tail and the second-stage load
XMb1 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- integrating amplifier: two-stage Miller, pfet input (VH = 2.25..2.75 V leaves ~1 V for the tail) ----
* tail 20 uA (2x PB)
XMt T PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair: 10 uA each, W/L=20/1, gm ~0.15 mS; Ma's gate is the inverting input (S), Mb's is VH
XMa A SG T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMb X VH T VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* nfet mirror load W/L=4/1
XMl1 A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 X A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage 40 uA: W/L 4x the load's so X sits at Ml1's Vgs (no systematic offset); gm2 ~0.5 mS
XM5 TRI X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 TRI PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Miller Cc = 1 pF (GBW = gm1/(2 pi Cc) ~ 20 MHz); Rz ~ 1/gm2 moves the RHP zero out
XCc X CZ sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XRz CZ TRI VSS sky130_fd_pr__res_high_po_0p35 l=3
.ends trigen_core
