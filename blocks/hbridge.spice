* hbridge: one half of the BTL bridge (achene-bridge), on PVDD/PGND.
* Chain: 2:1 mux (INA while SEL low, INB while SEL high; both halves carry the same mux so their
* delays match) -> NAND with EN (EN low is a low request, ahead of the non-overlap stage: it never
* forces a gate, DR7) -> break-before-make: each side's request NOR is held off until the other
* power gate is sensed off -> a current-starved delay on the request's rising edge -> tapered
* drivers -> power pfet and nfet (g5v0d10v5, L = 0.5 um).
* Dead time = a current into a capacitor (Revision 2): the request's rising edge starts a mirror
* current IREF discharging a gate-oxide capacitor from PVDD to a detector's threshold, about
* C x PVDD/2 / IREF; IREF = (PVDD - VGS)/R comes from a res_high_po from PVDD that is always on while
* PVDD is present (R2-5), so with EN low and the bias block off the low side still turns on and
* both outputs sit at PGND. The gate oxide's capacitance has no corner of its own in the kit (MIM
* moves +-11 % with the cap corner, in the same sense as R and the transistors), so the delay spreads
* with R (+-14 %, 0.05 %/K) and the drivers only: 5.9-12.2 ns over the four corners and +-0.4 A of
* load (signoff sim hbridge, schematic). A keeper behind each delay (gated by the detector's
* output, through the same switch) holds the delay node once it has fired, so the held state does
* not rest on IREF alone. Static PVDD current: IREF, 39 uA at tt, 27-53 uA over the corners, and
* the gate-drive rails' 13-27 uA: 57.7 uA at tt, 40-81 uA over the corners (scratch operating points
* of one cell with EN low, schematic).
* Multi-finger devices are per-finger instances with m (and the kit's mult for the mismatch area):
* the kit's g5v0d10v5 model has a fixed 50-ohm body network per instance (rbodymod 1), so one
* 5000-um instance carried the substrate current of all its fingers through one finger's body
* resistance, lifted its body by 2.5 V in the dead time, doubled the outputs' excursion beyond the
* rails and stalled the transient (design notes, Session 3).
* Gate-drive rails (blocks/gdrail.spice): the two last driver stages run from clamped supplies,
* VGH = min(PVDD, Vc) for the low side's and VGL = max(PGND, PVDD - Vc) for the high side's, with
* Vc = VREF x 16.5/4 (5.07-5.10 V from the bandgap's VBG): at 4.5-5.0 V the rails sit at PVDD and PGND (no DC drop,
* Ron unchanged); near 5.5 V the power gates see Vc, under the documented 5.5 V VGS.
* Ports: PVDD PGND INA INB SEL EN VREF OUT.
.subckt hbridge PVDD PGND INA INB SEL EN VREF OUT

* ---- gate-drive rails, biased from VBN (always on from PVDD, R2-5) ----
XGR PVDD PGND VREF VBN VGH VGL gdrail

* ---- mux: SEL inverter and two transmission gates ----
XMs1n SELB SEL PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1p SELB SEL PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* transmission gates W = 2/4 um: ~2 k on, into the NAND's gate (~10 fF): ~20 ps
XMtan INA SELB M PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtap INA SEL M PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtbn INB SEL M PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtbp INB SELB M PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- EN as a low request: DB = NAND(M, EN), D = not DB ----
XMn1a DB M NX PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1b NX EN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1a DB M PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1b DB EN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n D DB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1p D DB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- non-overlap: HR = NOR(DB, NG) asks for the high side; LR = NOR(D, PON) asks for the low side ----
* NOR W: nfet 1 um, series pfets 4 um; the NG input trips low (~1.5 V), so the high side waits until
* the nfet gate has nearly discharged
XMh1n HR DB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2n HR NG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1p HY DB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh2p HR NG HY PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1n LR D PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2n LR PON PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1p LY D PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2p LR PON LY PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet-gate sense: PON = not PG with a high threshold (strong pfet, weak long nfet): PON stays high
* until PG has risen to ~PVDD-1 V, where the power pfet stops conducting
XMsn PON PG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsp PON PG PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- dead-time delays: a current-starved stage on each request's rising (turn-on) edge ----
* Bias, always on while PVDD is present (R2-5: no bias block, so EN low still completes the
* low-side turn-on): 80 k of res_high_po from PVDD into a long nfet diode, IREF = (PVDD - VGS)/R
* (VGS about 1.9 V at 40 uA: W/L = 0.75 keeps gm/I near 2/V, so the mirrors' VT mismatch, 8.2 mV um
* over sqrt(48 um2), moves IREF about 0.25 %); MBC decouples VBN.
XRB1 PVDD RBM PGND sky130_fd_pr__res_high_po_1p41 l=175
XRB2 RBM VBN PGND sky130_fd_pr__res_high_po_1p41 l=175
XMbd VBN VBN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbc PGND VBN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Starved stage (high side): HR low holds XH at PVDD through MHP; HR high opens MHP and lets the
* mirror MHC (IREF) discharge XH and its gate capacitor MHK (about 130 fF, 6 x 7.6 um); HRD rises
* when XH falls through the detector's threshold (about PVDD/2), and the keeper MHQ then holds YH
* (and so XH) at PGND. HR falling recharges XH at once through MHP (the switch MHN opens the
* keeper's path): turn-off is not delayed. MHK's length sets the dead time (+1 um: about +0.9 ns
* at ff_cold, +1.4 ns at ss_hot).
XMhp XH HR PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhn XH HR YH PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhc YH VBN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMhq YH HRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhk PGND XH PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=7.6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMhdn HRD XH PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhdp HRD XH PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Starved stage (low side), the same
XMlp XL LR PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln XL LR YL PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlc YL VBN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlq YL LRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlk PGND XL PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=7.6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMldn LRD XL PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMldp LRD XL PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- high-side driver: three inverters, taper ~4 (HR high -> PG low -> pfet on) ----
XMa1n HA HRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1p HA HRD PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa2n HB HA PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMa2p HB HA PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.45 ps=24.45
* last stage: 64/256 um into the ~30 pF power-pfet gate, its pull-down from VGL (PVDD - Vc near
* 5.5 V); the strong pull-up holds PG at PVDD against the output's dV/dt through the pfet's Cgd (a
* dip toward PVDD - 1 V would also read as 'high side on' at PON)
XMa3n PG HB VGL PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=32 nf=1 m=2 mult=2 ad=6.95 as=6.95 pd=48.2 ps=48.2
XMa3p PG HB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32 nf=1 m=8 mult=8 ad=5.22 as=5.22 pd=36.33 ps=36.33

* ---- low-side driver: two inverters (LR high -> NG high -> nfet on) ----
XMb1n LA LRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMb1p LA LRD PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* last stage: 48/96 um into the ~10 pF power-nfet gate, its pull-up from VGH (Vc near 5.5 V); the
* pull-down holds NG under the nfet's threshold against a hard rising edge's dV/dt (24 um let NG
* reach 0.9 V: 40 mA through both switches)
XMb2n NG LA PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=1 m=2 mult=2 ad=5.22 as=5.22 pd=36.44 ps=36.44
XMb2p NG LA VGH PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=24 nf=1 m=4 mult=4 ad=4.35 as=4.35 pd=30.38 ps=30.38

* ---- power switches: Ron <= 0.6 ohm at ss, 125 C, 4.5 V with metal; kit figures per 100 um of
* width at that corner: nfet 25.8 ohm, pfet 70.7 ohm -> nfet 5000 um (0.52 ohm), pfet 14000 um
* (0.51 ohm), 50 um fingers ----
XMpn OUT NG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=1 m=100 mult=100 ad=7.32 as=7.32 pd=50.76 ps=50.76
XMpp OUT PG PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 m=280 mult=280 ad=7.275 as=7.275 pd=50.28 ps=50.28
.ends hbridge
