* bias: self-biased constant-gm reference (beta multiplier) with a res_high_po resistor, wide-swing
* cascodes on both sides, a start-up device and an EN gate held 1-2 us after EN falls.
* Core: two 5 uA branches. MN2 is 4x MN1 with RS in its source, so gm(MN1) = 2(1 - 1/sqrt(4))/RS
* = 1/RS and I = 1/(2 KPn (W/L)1 RS^2) in strong inversion; MN1 sits in moderate inversion, so RS
* (about 18.5 k) was set by simulation for 10.0 uA out at tt (6.4 uA ss/-40 C, 11.4 uA ss/125 C).
* Outputs: seven pfet mirrors at 2x the core pfet, 10 uA each into a diode-connected nfet at
* 0.7-1.2 V, each with two cascodes: one on VPC (VDD-referenced) and one on A1 (MN1's drain, 0.3-0.8 V,
* ground-referenced), so that VDD's excess splits between them. The cascodes hold each drain still,
* so the outputs move 0.0007-0.006 % for 100 mV of VDD at the four corners and up to 0.022 % at the
* crossings (startup bench, ss/125 C with low poly the worst).
* (Crossings run, design notes Session 4: with one cascode a side, the L = 1 um cascodes held 4 V at
* VDD 5.5 V and their impact-ionisation current rose with VDD at -40 C: 0.063-0.070 % at ss and ff
* at 5.5 V; and MNC2B, then gated from VPC, crushed MNC2 at 9-10 uA a branch at 4.5 V, hot: 0.13 %
* ff/125 C, 0.85 % ss/125 C with low poly.)
* Start-up: with the core off VN = 0, so MS3 is off and MS2 pulls VS high; MS1 then joins the pfet
* gate line VP to the nfet gate line VN, which pulls VP down and VN up together, and the loop (gain
* about 2 at low current) regenerates to its operating point. Current in the cascode line VNC turns
* MS3 on, VS falls and MS1 is off (Vgs = -1 V). MS2's pull-up is the only current outside the branches.
* Enable: EN (5 V logic from lsup) high pulls EB1 low at once through MD2; EN low lets the long
* pfet MD1 charge CD (1.25 pF) to the inverter's threshold in about 1.1 us, so END falls that much
* later (DR7: the bridge and comparators stop first). END low: MPX lifts VP to VDD and MNX grounds
* VN, so every output carries 0 A; VS is held low and MS2 is off.
* Supply current at tt, enabled: 10 uA core + 2 x 5 uA cascode lines + 70 uA out + MS2: 93 uA.
* Held turn-off: 1.08 us at tt, 1.32 us ss/-40 C, 1.98 us ss/125 C, 0.59 us ff/-40 C (MD1 is a
* plain long pfet; a copy of the core current into CD would hold it nearer 1-2 us at every corner).
.subckt bias VDD VSS EN IB1 IB2 IB3 IB4 IB5 IB6 IB7
* ---- core, branch 1: cascoded nfet diode (VN), pfet mirror output ----
* MP1/MP2: W/L = 2 at 5 uA, Vov about 0.3 V; L = 2 um for output resistance and matching
XMP1  P1  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC1 C1  VPC P1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPD1: second cascode, gate on A1, so C1 sits a |Vgs| (1.4-2.1 V with the body at VDD) above A1:
* MPC1 holds about VDD - 2.8 V (2.7 V at 5.5 V) instead of VDD - 1.4 V, MPD1 1.1-1.4 V. At 5.5 V,
* -40 C MPC1's impact-ionisation current (1.6 nA, +0.7 nA per 100 mV of VDD into VN, 0.02 % of the
* branch) was half the supply error
XMPD1 VN  A1  C1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC1 VN  VNC A1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1: W/L = 2, moderate inversion at 5 uA (Vgs about 0.97 V)
XMN1  A1  VN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- core, branch 2: cascoded pfet diode (VP), nfet 4x with RS ----
XMP2  P2  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 VP  VPC P2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNC2B: a level shift below VP (gate on its drain), so MNC2 holds VP - Vgs instead of all of VP
* (2.2 V at 5.5 V, -40 C). With one cascode MNC2 leaked 11 nA of impact ionisation current to the
* body (0.2% of the branch, +3.4 nA per 100 mV of VDD). Its gate was VPC until the crossings run:
* VPC sits a weak diode's |Vgs| below VDD, 2.6-2.9 V at 9-10 uA a branch (hot, low poly), so at
* 4.5 V X2 fell to 0.05-0.12 V above A2 and MNC2 stopped cascoding MN2 (0.85 % per 100 mV)
XMNC2B VP VP  X2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 X2  VNC A2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2: K = 4 (four fingers of MN1's width), sets the constant-gm ratio
XMN2  A2  VN  S2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16 nf=4 ad=2.9 as=2.9 pd=20.36 ps=20.36
* RS: about 18.5 k of res_high_po at W = 1.41 um (tuned in sim for 10.0 uA out at tt), same poly as the loads it feeds
XRS   S2  VSS VSS sky130_fd_pr__res_high_po_1p41 l=77.7
* ---- cascode gate lines (wide swing): diodes at W/L = 1/4, 8x weaker than the core devices, so
* each gate sits about 2.8 Vov above a plain Vgs and the core drains keep about 1.8 Vov ----
XMP3  VNC VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  VNC VNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4  VPC VN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB  VPC VPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- outputs: 2x the core pfet (10 uA), cascoded twice; nf=2 halves the drain area ----
* MCOk on VPC, then MCVk on A1 (as MPC1 and MPD1): MCOk holds about VDD - 2.8 V and MCVk 1.1-1.4 V,
* so at 5.5 V, -40 C MCOk holds 2.7 V, not 4.1 V (its impact-ionisation current, 2.8 nA at ss, rose
* 1.3 nA per 100 mV of VDD: 0.02 % of the output). The output stays within 0.1 % from 0 V to 2.7 V at every
* corner and crossing (scratch DC sweep), above the loads' 0.7-1.6 V.
XMO1  Q1  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO1 R1  VPC Q1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV1 IB1 A1  R1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO2  Q2  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO2 R2  VPC Q2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV2 IB2 A1  R2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO3  Q3  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO3 R3  VPC Q3  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV3 IB3 A1  R3  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO4  Q4  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO4 R4  VPC Q4  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV4 IB4 A1  R4  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO5  Q5  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO5 R5  VPC Q5  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV5 IB5 A1  R5  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO6  Q6  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO6 R6  VPC Q6  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV6 IB6 A1  R6  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO7  Q7  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO7 R7  VPC Q7  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCV7 IB7 A1  R7  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
* ---- start-up ----
* MS1: joins VP to VN while VS is high; small, it only has to unstick the loop
XMS1  VP  VS  VN  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS2a/b: weak pull-up of VS, two minimum-width L = 20 um pfets in series (the model's longest);
* off while disabled
XMS2A VS  EDB S2M VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2B S2M EDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MS3: senses VNC, which rises only once current flows in MP3 (VN alone rises too early: the
* start-up stalled with the cascode lines off); at VNC = 1.5 V it sinks many times MS2's current
XMS3  VS  VNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MS5: holds VS low while disabled, so MS1 cannot fight MPX
XMS5  VS  EDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- enable with a held turn-off ----
* MD1a/b: two L = 20 um pfets in series, a few uA into CD while EN is low: EB1 reaches the
* inverter threshold about 1.1 us later (tt)
XMD1A EB1 EN  D1M VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1B D1M EN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MD2: discharges CD within ns at EN rising, so turn-on is not delayed
XMD2  EB1 EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD   EB1 VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
* two inverters: END (high = enabled) and EDB (high = disabled)
XMD3  END EB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  END EB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5  EDB END VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6  EDB END VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPX/MNX: disable switches on the two gate lines (no current flows through them when enabled)
XMPX  VP  END VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX  VN  EDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
