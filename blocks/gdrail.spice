* gdrail: the clamped supplies of hbridge's two last driver stages (achene-bridge), on PVDD/PGND.
*   VGH = min(PVDD, Vc): the low-side driver's last stage (the power nfet's gate high level)
*   VGL = max(PGND, PVDD - Vc): the high-side driver's last stage (the power pfet's gate low level)
*   Vc = VREF x 16.5/4, a ratio of matched res_high_po units: 5.07-5.10 V from the bandgap's VBG of
*   1.230-1.236 V at the four corners (signoff sim bgr). 16.5/4 rather than 17/4 (5.23 V there):
*   VBG's mismatch (sigma 15 mV, times 4.1 at Vc) and the clamp's own (16 mV at VGH) add about
*   0.2 V at 3 sigma, and the gates sit 0.12 V above Vc at 0.4 A of reverse current.
* Below Vc (4.5-5.0 V) each error amplifier saturates and its pass device is fully on: the rail sits
* at its supply rail with no DC drop, so the power switches' Ron is unchanged. Near 5.5 V the rails
* regulate and the power gates see Vc instead of PVDD (gate oxide documented to 5.5 V).
* VGH loop: FB = VGH x 4/17 against VREF (A1) drives the gate XH of a pfet pass device PVDD -> VGH.
* VGL loop: the tap N of a VGH-VGL divider against M = PVDD/2 (A2) drives the gate XL of an nfet
* pass device VGL -> PGND, so VGH + VGL = PVDD: VGL = PVDD - Vc once VGH regulates, and VGL = PGND
* when VGH sits at PVDD. The tap sits 0.4 % towards VGH (the short unit XRNS): at VGH = PVDD the loop
* asks for VGL about 40 mV below PGND, so the pass nfet is fully on in dropout in spite of A2's offset
* and the dividers' mismatch; at 5.5 V it costs VGL 40 mV. Over 20 mismatch seeds at tt (scratch
* operating points, schematic): at 5.5 V VGH 5.097 V, sigma 16 mV, VGL 0.353 V, sigma 22 mV; at 5.0 V
* every seed in dropout (VGH 0.2 mV under PVDD, VGL 60 uV).
* Each rail has a local MOS capacitor that gives the power gate's charge on an edge (the pass
* devices then recharge it), and a Miller capacitor from the rail to its pass device's gate: it is
* the loop's compensation (20 uA load steps at 5.5 V settle in 1-4 us without ringing at the four
* corners, scratch runs; no AC loop gain measured) and it turns a fast dip or rise of
* the rail straight into the pass device's gate drive, so the rail comes back to where it was
* without the slow amplifier having to move.
* Transients: charging the nfet gate pulls VGH down and discharging the pfet gate pushes VGL up, both
* lowering the gate drive for a moment; a pass device only sources (VGH) or sinks (VGL), so a push
* the other way (an output edge's Miller current into a held gate) is taken by the rail capacitor
* and drained by the dividers.
* Bias from PVDD only (R2-5): the mirrors take hbridge's always-on dead-time reference VBN (a
* res_high_po from PVDD into a W/L 6/8 nfet diode), never the project's bias block, so the rails
* stand with EN low and the bias block off.
* Static PVDD current 12.6-27.2 uA over the corners, 19.0 uA at tt (EN low; scratch operating
* points of the cell against the cell without it, schematic): dividers about 10 uA at 5 V, the rest
* the amplifiers and their bias.
* Ports: PVDD PGND VREF VBN VGH VGL.
.subckt gdrail PVDD PGND VREF VBN VGH VGL

* ---- bias: a VBN mirror (1/12 of IREF's 39 uA: about 3.2 uA at tt) into a pfet diode VBP ----
XMb1 VBP VBN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2 VBP VBP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- A1: VGH's error amplifier, a current-mirror OTA with pfet inputs (its inputs near 1.2 V), whose
* output swings from near PGND (pass fully on) to near PVDD (pass off) ----
* tail 1.6 uA (half of VBP's diode): the output's slew, 1.6 uA into the Miller capacitor, is what a
* rail's dip on an edge winds into the pass gate and what the rail then overshoots by (3.2 uA and
* 5 pF: VGH 36 mV over its DC level at ff_cold in a scratch run of six carrier periods; 1.6 uA and
* 10 pF: 17 mV). Pair W/L 16/1: weak inversion, its VT mismatch moves Vc by 16.5/4 of it
XM1t T1 VBP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a D1A VREF T1 PVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1b D1B FB T1 PVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet diodes and their 1:1 mirrors; L 8 on the mirrors, nfet and pfet: at L 2 the 5 V devices'
* output conductance gave the OTA so little gain that A2 sat 17-40 mV off balance
XM1c D1A D1A PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1d D1B D1B PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1e D1C D1A PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1f XH D1B PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror to the output: XH sources A (VREF's side), sinks B (FB's side): FB up -> XH up
XM1g D1C D1C PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1h XH D1C PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VREF absent (before the reference is up, or never): OV goes high and MOV pulls XH to PGND, so
* VGH sits at PVDD and the low side can still hold its output at PGND (R2-5); VGL then follows as in
* dropout. MVS (W/L 4/1) holds OV low once VREF passes its threshold (0.68-0.91 V over the
* corners) against the 0.4 uA pull-up MVP (W 0.5 against VBP's diode 4: 1/8) ----
XMvs OV VREF PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvp OV VBP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMov XH OV PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- VGH pass device: 200 um pfet (four 50 um fingers), in series with the 96 um driver pull-up:
* fully on (XH near PGND) it adds about a third to the pull-up's resistance ----
XMph VGH XH PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 m=4 mult=4 ad=7.275 as=7.275 pd=50.28 ps=50.28
* Miller capacitor VGH -> XH: 10 pF (MIM 71 x 71 um, over the rail capacitor), against the pass
* gate's 0.4 pF to PVDD: a dip of VGH moves XH by nearly as much, so the pass device turns on at once
XCch VGH XH sky130_fd_pr__cap_mim_m3_1 W=71 L=71 MF=1
* rail capacitor: 40 pF of nfet gate oxide to PGND (68 x 20 x 10 um, 2.95 fF/um2); the ~10 pF
* power-nfet gate takes a fifth of the rail's charge at turn-on
XMch PGND VGH PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=10 W=20 nf=1 m=68 mult=68 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- VGH divider: FB = VGH x 4/16.5; res_high_po units of 0.69 x 200 um (95 k at tt; 1.57 M in
* all, 3.2 uA at 5.1 V); top 12 units and a half unit (l = 100, two heads like the others), bottom 4 ----
XRH1 VGH RH1 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH2 RH1 RH2 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH3 RH2 RH3 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH4 RH3 RH4 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH5 RH4 RH5 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH6 RH5 RH6 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH7 RH6 RH7 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH8 RH7 RH8 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH9 RH8 RH9 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH10 RH9 RH10 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH11 RH10 RH11 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH12 RH11 RH12 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRH13 RH12 FB PGND sky130_fd_pr__res_high_po_0p69 l=100
XRL1 FB RL1 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRL2 RL1 RL2 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRL3 RL2 RL3 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRL4 RL3 PGND PGND sky130_fd_pr__res_high_po_0p69 l=200

* ---- A2: VGL's error amplifier, the same OTA at half A1's current (0.8 uA tail); XL sources B's
* current (M's side) and sinks A's (N's side): N up -> XL up ----
XM2t T2 VBP PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2a D2A N T2 PVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2b D2B M T2 PVDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2c D2A D2A PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d D2B D2B PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2e D2C D2B PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2f XL D2A PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2g D2C D2C PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2h XL D2C PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- VGL pass device: 100 um nfet (two 50 um fingers), in series with the 64 um driver pull-down ----
XMpl VGL XL PGND PGND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=1 m=2 mult=2 ad=7.32 as=7.32 pd=50.76 ps=50.76
* Miller capacitor VGL -> XL: 20 pF (MIM 100 x 100 um, over the rail capacitor)
XCcl VGL XL sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
* rail capacitor: 100 pF of pfet gate oxide to PVDD (170 x 20 x 10 um): the ~30 pF power-pfet gate
* moves VGL by about a quarter of its swing at turn-on; to PVDD, so VGL follows PVDD's ripple as
* PVDD - Vc does
XMcl PVDD VGL PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 L=10 W=20 nf=1 m=170 mult=170 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- M = PVDD/2 and N = VGL + (VGH - VGL) x 0.504: 8 + 8 units each (1.5 M, 3.3 uA); the VGL side
* of N's divider has one short unit more (XRNS, 25 um: 0.8 % of the 8 units) ----
XRM1 PVDD RM1 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM2 RM1 RM2 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM3 RM2 RM3 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM4 RM3 RM4 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM5 RM4 RM5 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM6 RM5 RM6 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM7 RM6 RM7 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM8 RM7 M PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM9 M RM9 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM10 RM9 RM10 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM11 RM10 RM11 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM12 RM11 RM12 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM13 RM12 RM13 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM14 RM13 RM14 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM15 RM14 RM15 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRM16 RM15 PGND PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN1 VGH RN1 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN2 RN1 RN2 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN3 RN2 RN3 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN4 RN3 RN4 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN5 RN4 RN5 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN6 RN5 RN6 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN7 RN6 RN7 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN8 RN7 N PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN9 N RN9 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN10 RN9 RN10 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN11 RN10 RN11 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN12 RN11 RN12 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN13 RN12 RN13 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN14 RN13 RN14 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN15 RN14 RN15 PGND sky130_fd_pr__res_high_po_0p69 l=200
XRN16 RN15 RNS PGND sky130_fd_pr__res_high_po_0p69 l=200
XRNS RNS VGL PGND sky130_fd_pr__res_high_po_0p69 l=25
.ends gdrail
