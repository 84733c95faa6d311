* hbridge: one half of the BTL bridge (achene-bridge), on PVDD/PGND.
* Chain: 2:1 mux (INA while SEL low, INB while SEL high; both halves carry the same mux so their
* delays match) -> NAND with EN (EN low is a low request, ahead of the non-overlap stage: it never
* forces a gate, DR7) -> break-before-make: each side's request NOR is held off until the other
* power gate is sensed off -> tapered drivers -> power pfet and nfet (g5v0d10v5, L = 0.5 um).
* Dead time = the NOR and driver delay after the other gate crosses its sensing threshold; the pfet
* gate is sensed by a high-threshold inverter (trips near PVDD-1 V), the nfet gate by a NOR input.
* Ports: PVDD PGND INA INB SEL EN OUT.
.subckt hbridge PVDD PGND INA INB SEL EN OUT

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

* ---- dead-time delays: two slow inverters (L = 3 um) after each request NOR, the first loaded by
* 290 fF of MIM (+2 ns per 100 fF, measured); without them the request outran the other gate's slow fall
* and the gates overlapped by ~0.4 ns ----
XCdh HRB PGND sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XCdl LRB PGND sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XMhd1n HRB HR PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhd1p HRB HR PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhd2n HRD HRB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhd2p HRD HRB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMld1n LRB LR PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMld1p LRB LR PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMld2n LRD LRB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMld2p LRD LRB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- high-side driver: three inverters, taper ~4 (HR high -> PG low -> pfet on) ----
XMa1n HA HRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1p HA HRD PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMa2n HB HA PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMa2p HB HA PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32 nf=2 ad=6.96 as=6.96 pd=48.9 ps=48.9
* last stage: 64/128 um into the ~30 pF power-pfet gate: ~5 ns edges
XMa3n PG HB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=64 nf=2 ad=13.9 as=13.9 pd=96.4 ps=96.4
XMa3p PG HB PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=128 nf=4 ad=23.2 as=23.2 pd=160.7 ps=160.7

* ---- low-side driver: two inverters (LR high -> NG high -> nfet on) ----
XMb1n LA LRD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMb1p LA LRD PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* last stage: 24/48 um into the ~10 pF power-nfet gate
XMb2n NG LA PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMb2p NG LA PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=2 ad=10.4 as=10.4 pd=72.9 ps=72.9

* ---- power switches: Ron <= 0.6 ohm at ss, 125 C, 4.5 V with metal; kit figures per 100 um of
* width at that corner: nfet 25.8 ohm, pfet 70.7 ohm -> nfet 5000 um (0.52 ohm), pfet 14000 um
* (0.51 ohm), 50 um fingers ----
XMpn OUT NG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5000 nf=100 ad=732 as=732 pd=5076 ps=5076
XMpp OUT PG PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=14000 nf=280 ad=2037 as=2037 pd=14078 ps=14078
.ends hbridge
