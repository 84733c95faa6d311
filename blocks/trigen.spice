* trigen: 250 kHz triangle carrier for the PWM comparators (achene-bridge).
* Active-RC integrator of the 5 V clock CLK (0/VDD) against VH = VDD/2, the unbypassed tap (DR1):
* the ramp current is +-VDD/(2R), so Vpp = VDD*T/(4*R*C) = 0.4*VDD with R*C = 2.5 us at every supply
* (feed-forward, G_PWM = VDD/Vpp = 2.5), and the triangle's mean rides on VH with VDD ripple.
* DC servo, proportional plus integral (the integrator has no DC path of its own):
*   proportional: a T-network TRI-Ra-F-Rb-S, 1.5 M at DC, its filter capacitor split between VDD and
*     VSS (AC reference VDD/2 without loading VH); crossover wc = 1/(C*1.5M) = 2 pi x 21 kHz, filter
*     pole 96 kHz (servo phase margin ~59 deg).
*   integral: an active-RC integrator (Ri from F, Ci, amplifier A with VH on its + input) holds the
*     state on Ci with no DC load; a degenerated pair (Gm2, VI against VH) turns it into the
*     correction current at S. A duty error needs (D-0.5)*VDD/R at S: 0.5 uA at 45 % and 5 V,
*     0.55 uA at 5.5 V, about 0.61 uA with low poly; Gm2 steers up to 1.5 uA.
*   integral zero wz = Gm2*Rb/(Ri*Ci) ~ 2 pi x 7 kHz, about wc/3: the servo's slow poles sit near
*     wc/2, so a 45 % clock is learnt in 55-95 us after EN (trigen bench, all corners). Every term
*     but Gm2's pair is a poly R or a MIM C.
*   while IB is absent (EN low) RST shorts Ci and C and holds the amplifier's X low, so the
*     triangle and the integral start from VH and from zero; VH drives gates only.
* (Session 3: the first cut's integral path was a gm-C loaded by 2 M into S, 31 nA at most, so it
* could not carry a duty error's 0.5 uA: the mean sat 1.38 V off VH at 45 %; design notes.)
* Ports: VDD VSS IB CLK VH TRI. IB: 10 uA in, ended in a diode-connected nfet.
.subckt trigen VDD VSS IB CLK VH TRI
* the cell is its core with the amplifier's inverting input (SG) wired to the summing node S and the
* servo's sense input (TS) to TRI; the loop-gain bench breaks one of those wires (S and SG with a
* large L and C; TRI and TS with a series voltage source)
Xcore VDD VSS IB CLK VH TRI S S TRI trigen_core
.ends trigen

.subckt trigen_core VDD VSS IB CLK VH TRI S SG TS

* ---- integrator network ----
* R = 500 k: ramp current 5 uA at 5 V, large against the servo currents (<= 0.6 uA); 0.35 um poly, ~1 k/um
XR CLK S VSS sky130_fd_pr__res_high_po_0p35 l=497
* C = 5.08 pF: R*C = 2.5 us, plus 1.6 % against the servo's reactive current at 250 kHz, which
* steepens the ramps (Vpp 2.036 V at tt, 50 %; first cut 2.041 V); ~17x the two comparator inputs
XC S TRI sky130_fd_pr__cap_mim_m3_1 W=50 L=50.8 MF=1

* ---- proportional servo path: T-network, DC 1.5 M from TRI to S (crossover ~21 kHz with C) ----
* Ra 0.4 M, Rb 1 M, and Ri (4 M, to the integrator's virtual ground at VH) at F: F = 2/3 (TRI - VH)
* above VH, so the path is 1.5 M at DC; filter pole 1/(2*pi*(Ra||Rb||Ri)*Cf) ~ 96 kHz cuts the
* 250 kHz triangle ~2.8x at F. Its ripple through Rb bends the ramps: 6 mV pp off a straight line at
* tt (a scratch copy of the bench), 1 mV with the first cut's 10 kHz servo
XRa TS F VSS sky130_fd_pr__res_high_po_0p35 l=398
XRb F S VSS sky130_fd_pr__res_high_po_0p35 l=995
* Cf = 2 x 3.1 pF, one half to each rail: F's AC reference is VDD/2, as VH's is, and VH is not loaded
XCf1 F VDD sky130_fd_pr__cap_mim_m3_1 W=39.4 L=39.4 MF=1
XCf2 F VSS sky130_fd_pr__cap_mim_m3_1 W=39.4 L=39.4 MF=1

* ---- integral path, part 1: an active-RC integrator of F - VH ----
* Ri 4 M from F into N, Ci 7.2 pF from N to VI, amplifier A holding N at VH (VH drives only its
* gate): VI - VH = -(1/(s Ri Ci)) (F - VH), Ri*Ci = 29 us. The state sits on Ci with no DC load
* (VI drives Gm2's gate), the integral is linear over the whole range, and its offset is A's
* (a few mV), not a current mismatch times a linear range (the gm-C tried first: design notes).
XRi F N VSS sky130_fd_pr__res_high_po_0p35 l=3980
XCi N VI sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
* A: nfet pair W/L 8/4 on a 1 uA tail (1:10 of IB), weak inversion; pfet mirror W/L 4/8. DC gain
* 560-680 (scratch DC at the four corners: < 1 mV at F for VI 0.57 V off VH), systematic offset
* 1.3-2.3 mV; VI swings from VH - 1.1 V to near VDD and needs VH +- 0.6 V. Ma1's gate (VH) is +.
XMat TA IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMa1 DA VH TA VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa2 VI N TA VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 DA DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 VI DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- integral path, part 2: Gm2, VI against VH, current into S ----
* The integrator inverts, so Gm2 does too: I(S) = Gm2*(VH - VI). A duty error needs (D-0.5)*VDD/R
* at S: 0.5 uA at 45 % and 5 V, 0.55 uA at 5.5 V, about 0.61 uA with low poly. Two 0.75 uA tails
* (W/L 1.8/4) joined by Rd2 = 1.15 M: Gm2 = 2/(Rd2 + 2/gm) = 1.28 uS at tt (1.08 ss_hot, 1.50
* ff_cold; scratch DC), so 0.61 uA takes VI 0.41-0.57 V from VH; it steers +-1.05 uA (ss_hot) to
* +-1.28 uA (ff_cold), 2.5x what its corner needs. Two tails keep the sources out of a shared
* resistor's drop.
XMgt1 GA IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMgt2 GB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XRd2 GA GB VSS sky130_fd_pr__res_high_po_0p35 l=1144
* pair W/L = 32/8 (2/gm ~0.4 M beside Rd2's 1.14 M) and long, so the drains' different voltages
* (D4 ~VDD-1.2 V, S at VH) move little: 2-3 nA at S with VI = VH
XMg1 D4 VH GA VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMg2 S VI GB VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* cascoded pfet mirror 1:1 (cascode gates on PB, the diode's gate taken above its cascode, so both
* mirror drains sit ~0.2 V below VDD): S gets I(Mg1) - I(Mg2). A plain mirror (its output at VH, its
* diode at VDD-1.1 V) gave 15-20 % more current at S, which the integral had to learn after every
* start (design notes, Session 3).
XMd4 P4 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc4 D4 PB P4 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMo5 P5 D4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc5 S PB P5 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- reset while IB is absent (EN low) ----
* RST: four long pfets in series (gates on VSS, ~1 uA) pull it up; an nfet at IB's gate (W/L 5/1, the
* IB diode's size: 10 uA when IB flows, 6.4 uA from the bias at ss_cold) pulls it down. RST high
* shorts Ci (VI = N, so the integral starts from zero once A holds N at VH), shorts C (TRI = S: the
* triangle starts at VH) and holds X low (M5 off, so nothing drags TRI and S while the amplifier has
* no bias). In operation RST sits near VSS (10 mV at tt): the switches at VI-N and TRI-S are off
* by > 1 V, the one at X by its threshold.
XMrp1 R1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 R2 VSS R1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp3 R3 VSS R2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp4 RST VSS R3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn RST IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsi VI RST N VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc TRI RST S VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsx X RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
