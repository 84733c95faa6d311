* signcmp: correlated double sampling comparator on int1's differential output (common mode about
* VCM = 2.5 V with a few hundred mV of 250 kHz ripple from the bridge).
*   TRK high: CSP/CSN (1 pF each) hold INP and INN against VB at GP/GN (input offset storage), and
*     stage 2's inputs G2P/G2N sit at VB too (output offset storage for stage 1).
*   TRK falls: the input switches open within a few inverter delays, so GP-GN carries only the
*     change of INP-INN since then. Stage 2's switches open about 0.5 us later (TRK2B, a starved delay):
*     whatever stage 1 shows in that window (its own offset x gain, the input switches' charge,
*     int1's reset glitch) is stored on C2P/C2N and cancelled. Residual, input-referred: stage 2's
*     switch charge and offset / 20, stage 3's offset / 400.
*   Stage 1 and 2: nfet pairs, 10 uA tails, 300 k poly loads (gain about 22 each at tt, 0.85 lost in
*     the coupling caps: 1 mV at the input is 0.4 V at stage 2's output; output common mode
*     VDD - 1.5 V, equal to VB from a 5 uA replica of one load). Stage 3: nfet pair into a pfet
*     mirror, then a common-source pfet with a 2.5 uA sink: a rail-to-rail D.
*   OUT = D, buffered: VDD while INP-INN has risen since TRK fell. The strobe is calctl's own
*     register, which takes OUT at the clock edge that ends the 6th integrate clock; int1 goes back
*     into reset (TRK rises) half a clock later. (A flip-flop strobed here lost its state in the
*     whole-circuit transient when the bridge switched 1 us after the strobe: see design notes.)
* Supply current while calibrating (RUN low): about 38 uA at tt (three 10 uA tails, 5 uA replica,
* 2.5 uA sinks), plus IB's 10 uA.
*   RUN high: the bias line IB is grounded (its 10 uA goes to VSS through MRUN), every stage
*     stops, O3 is pulled to VDD and O4 to VSS so no gate floats: no current from VDD.
* Polarity: INP up -> GP up -> O1P up -> G2P up -> O2P up -> O3 up -> O4 down -> DA down -> OUT up.
.subckt signcmp VDD VSS IB INP INN RUN TRK OUT
* ---- bias ----
* MNB: diode for IB = 10 uA, L = 2 um like the tails it feeds (1:1)
XMNB  IB   IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRUN IB  RUN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRI1 RUNB RUN  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRI2 RUNB RUN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VB: replica of one stage load, 5 uA (half a tail) through 300 k: VB = VDD - 1.5 V
XMREP VB   IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREP VDD  VB   VSS sky130_fd_pr__res_high_po_0p35 l=305
* ---- input sampling: 1 pF MIM (kT/C about 64 uV per side), pfet switches to VB (3.5 V: an nfet
* would have under 0.5 V of overdrive there) ----
XCSP  INP  GP   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XCSN  INN  GN   sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
* minimum switches: 12 k on, 12 ns with 1 pF; about 2 fC of channel charge, common to both sides
XMS1P GP   TRK1B VB  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1N GN   TRK1B VB  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- stage 1: nfet pair W/L = 8 (near weak inversion at 5 uA: gm about 0.1 mS), 300 k loads ----
XM1A  O1N  GP   T1   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XM1B  O1P  GN   T1   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XM1T  T1   IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1A  VDD  O1N  VSS sky130_fd_pr__res_high_po_0p35 l=305
XR1B  VDD  O1P  VSS sky130_fd_pr__res_high_po_0p35 l=305
* ---- coupling to stage 2: 0.5 pF, reset to VB until TRK2B ----
XC2P  O1P  G2P  sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XC2N  O1N  G2N  sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XMS2P G2P  TRK2B VB  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2N G2N  TRK2B VB  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- stage 2: as stage 1 ----
XM2A  O2N  G2P  T2   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XM2B  O2P  G2N  T2   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.44 ps=12.44
XM2T  T2   IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2A  VDD  O2N  VSS sky130_fd_pr__res_high_po_0p35 l=305
XR2B  VDD  O2P  VSS sky130_fd_pr__res_high_po_0p35 l=305
* ---- stage 3: nfet pair into a pfet mirror (differential to single-ended), 10 uA ----
XM3A  D3   O2P  T3   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B  O3   O2N  T3   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3T  T3   IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C  D3   D3   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3D  O3   D3   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* O3 swings from the tail (about 2.6 V) to VDD: a common-source pfet makes it rail to rail
XM4P  O4   O3   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4N  O4   IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RUN: O3 to VDD (M4P off), O4 to VSS, so nothing floats while the bias is off
XMU3  O3   RUNB VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  O4   RUN  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DA = not O4
XMI1P DA   O4   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N DA   O4   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 k x 0.2 pF (tau 20 ns) on the decision: it filters the narrow glitches that the bridge edges
* couple into the stages, 1 us before each decision
XRD   DA   DR   VSS sky130_fd_pr__res_high_po_0p35 l=100
XCD   DR   VSS  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMI2P DRB  DR   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N DRB  DR   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3P OUT  DRB  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N OUT  DRB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- TRK timing. The stages' resets wait about 100 ns after TRK rises (margin if TRK ever rises at
* the decision edge itself): TA falls through a 2.5 uA sink into 0.1 pF, so
* TRK1B (two inverters on) falls about 100 ns after TRK rises; it rises within ns after TRK falls,
* so the input sampling instant is not moved. TRK2B rises about 0.5 us after TRK1B: TDN is
* discharged by a 2.5 uA sink into 0.5 pF, then squared by one inverter ----
XMT0P TA   TRK  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N TA   TRK  TAS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0S TAS  IB   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTA  TA   VSS  sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XMTAP TB   TA   VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAN TB   TA   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1P TRK1B TB  VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1N TRK1B TB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2P TDN  TRK1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N TDN  TRK1B TDS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2S TDS  IB  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTD  TDN  VSS  sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XMT3P TRK2B TDN VDD  VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3N TRK2B TDN VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends signcmp
