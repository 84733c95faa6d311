* bias: self-biased constant-gm reference (beta multiplier) with a res_high_po resistor, wide-swing
* cascodes on both sides, a start-up device and an EN gate held 1-2 us after EN falls.
* Core: two 5 uA branches. MN2 is 4x MN1 with RS in its source, so gm(MN1) = 2(1 - 1/sqrt(4))/RS
* = 1/RS and I = 1/(2 KPn (W/L)1 RS^2) in strong inversion; MN1 sits in moderate inversion, so RS
* (about 18.5 k) was set by simulation for 10.0 uA out at tt (6.4 uA ss/-40 C, 11.4 uA ss/125 C).
* Outputs: seven cascoded pfet mirrors at 2x the core pfet, 10 uA each into a diode-connected nfet
* at 0.7-1.2 V. The cascodes (gate lines VPC, VNC from small diode branches) hold each drain still,
* so the core current and the outputs move < 0.05% for 100 mV of VDD (0.007% simulated at tt).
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
XMPC1 VN  VPC P1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC1 VN  VNC A1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1: W/L = 2, moderate inversion at 5 uA (Vgs about 0.97 V)
XMN1  A1  VN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- core, branch 2: cascoded pfet diode (VP), nfet 4x with RS ----
XMP2  P2  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 VP  VPC P2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNC2B: second nfet cascode with its gate on VPC, so MNC2 and MNC2B share the 3.2 V below VP
* (about 1.4 V and 1.8 V, both fixed against VDD). With one cascode MNC2 leaked 11 nA of impact
* ionisation current to the body (0.2% of the branch, +3.4 nA per 100 mV of VDD)
XMNC2B VP VPC X2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* ---- outputs: 2x the core pfet (10 uA), cascoded; nf=2 halves the drain area ----
XMO1  Q1  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO1 IB1 VPC Q1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO2  Q2  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO2 IB2 VPC Q2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO3  Q3  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO3 IB3 VPC Q3  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO4  Q4  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO4 IB4 VPC Q4  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO5  Q5  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO5 IB5 VPC Q5  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO6  Q6  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO6 IB6 VPC Q6  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMO7  Q7  VP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XMCO7 IB7 VPC Q7  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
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
