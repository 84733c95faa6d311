* bgr: bandgap voltage reference, about 1.23 V, with the kit's substrate PNP; always on while VDD
* is present (no enable, no dependence on `bias`), with its own start-up. Gate loads only on VBG.
* Core (three PTAT branches from one cascoded pfet mirror): Q1 (one PNP) at VA, R1 + Q2 (eight
* PNPs in parallel) at VB. The amplifier holds VA = VB, so I R1 = VT ln 8 = 53.8 mV at 27 C and the
* branch current is PTAT: I = VT ln 8 / R1, 3.1 uA at 27 C with R1 = 17.6 k. The third branch
* copies I into R2 + Q3 (one PNP): VBG = VEB3 + (R2/R1) VT ln 8. R2/R1 = (19 + 1/3)/2 = 9.67
* identical poly units puts VBG's slope to zero near 40 C; what is left is the PNP's curvature
* (xti = 5 in the kit's model), a bow of about 5 mV from -40 to 125 C: 0.39-0.41 % of the 27 C value
* at the four corners (signoff sim bgr, schematic).
* R1 and R2 are one res_high_po unit, so their ratio, and VBG, carry none of the poly's own drift.
* Amplifier: pfet input pair (VA, VB at 0.45-0.85 V over temperature), nfet mirror load; its
* output V1 drives MN2S, which sinks the mirror's master current (MPD, MPDC): VB above VA lowers
* V1 and raises VG, so the loop is negative (VA's own rise is the smaller, positive path). The
* amplifier's tail is a copy of I, so the whole core is self-biased. Loop gain 31-40 dB (lowest
* at ff, 125 C), one pole at V1 (CC), 240-370 kHz crossover, 72-76 deg of phase margin (scratch
* loop-break runs at the four corners and at ff, 125 C, schematic).
* Matching: the amplifier's offset reaches VBG times 1 + R2/R1 = 10.7, so its devices are large
* (input pair 512 um2 each, load 64 um2). Over 30 scratch mismatch seeds at tt VBG has a sigma of
* 15 mV (1.25 %); with half-size devices it was 30 mV (design notes). The temperature drift
* hardly moves with the seed: 0.39-0.46 % over signoff's 5 seeds at tt, where VBG spans 1.216-1.247 V
* (signoff sim bgr --samples 5).
* Cascodes: MP1-MP4 are cascoded by MPC1-MPC4 on VC, which MPDC (W/L = 1/3, in the master branch)
* sets a diode drop below VG, so every mirror drain sits 2.0-2.1 V below VDD (MPD's 1.4 V Vsg plus
* 0.6-0.7 V) whatever its load, and the cascodes keep at least 0.45 V (the tail's, ss, -40 C).
* Without them VBG moved 0.15-0.26 % from 4.5 to 5.5 V (MP3's drain at VBG, 0.5-0.7 V above MP1's,
* and MN2S's drain on VG); with them 0.002-0.006 % (design notes, Session 5).
* Start-up: with no current VBG = 0, MS3 is off and the weak pull-up MS2A-D lifts VS; MS1, a
* follower from VDD, lifts the amplifier's output V1, so MN2S pulls VC and VG down: the mirror
* conducts, the tail gets current and the amplifier, overdriven the right way, brings V1 back to
* its operating point. At VBG = 1.2 V MS3 sinks many times MS2's current, VS falls to 10 mV and
* MS1 is off (its gate 1.13 V below its source). Start: 1.4-4.0 us from the zero-current state,
* 0-2 us after a 10 us ramp ends (signoff sim bgr at the four corners). On the way VBG overshoots,
* to 1.76-3.04 V for about 1 us (highest at ff_cold, zero state): the amplifier's output current
* grows with the core's, so V1 passes its operating point before VB reaches VA. MS1 first pulled
* VC down instead: it let go when VBG passed MS3's threshold (0.85 V), before V1 had charged CC,
* and the core crept for 25 us (design notes).
* MS2's pull-up (about 1 uA) is the only current outside the branches.
* Supply current: 5 branches of about 3.1 uA (A, B, output, tail, master) + MS2: 16.3 uA at tt,
* 11.7-17.5 uA at the corners (signoff sim bgr).
* Later loads (pgood's UVLO, the trim DAC's VBG/R) take a buffer or another copy of the output
* branch (MP3, MPC3, R2, Q3): VBG itself is a 170 k source.
.subckt bgr VDD VSS VBG RDY
* ---- pfet mirror: one unit W/L = 8/8 (two fingers) for every branch (3.1 uA, Vdsat 0.36 V); 64 um2
* for matching (MP3 against MP1 moves VBG by 0.53 V x their current error) and L = 8 um for output
* resistance; bodies on VDD. Cascodes W/L = 8/1 (Vdsat 0.16 V) ----
* MPD: the master, diode-connected, carries MN2S's current; same unit as the branches, so its
* current equals theirs and MN2S runs at its designed density at every temperature (a 1/4-size
* master, W = 1 um, put about 5 mV more droop into VBG at ff, 125 C through its narrow-width shift)
XMPD  VG  VG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* MPDC: the cascode gate line, diode below MPD; W/L = 2/6 (Vdsat 0.70 V against the cascodes'
* 0.16 V), so MP1-MP4 keep a VSD of 2.0 V, five times their 0.36 V Vdsat
XMPDC VC  VC  VG  VDD sky130_fd_pr__pfet_g5v0d10v5 L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* branch A: Q1
XMP1  P1  VG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC1 VA  VC  P1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* branch B: R1 + Q2
XMP2  P2  VG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC2 VB  VC  P2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* output branch: R2 + Q3
XMP3  P3  VG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC3 VBG VC  P3  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* amplifier tail
XMP4  P4  VG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC4 VT  VC  P4  VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* ---- PNPs (collector and base on VSS): W3p40L3p40, the kit's better-matched size; Q2 is eight
* separate units (3 x 3 around Q1 when drawn), ratio 8 for VT ln 8 = 54 mV ----
XQ1  VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3  VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- resistors: one res_high_po unit, W = 1.41 um, L = 37.5 um (8.8 k at tt) ----
* R1 = 2 units in series (17.6 k): sets I = 3.1 uA at 27 C
XR1A VB  R1M VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR1B R1M E2  VSS sky130_fd_pr__res_high_po_1p41 l=37.5
* R2 = 19 units in series + 3 in parallel (19.33 units, 170 k): R2/R1 = 9.67 puts the slope of
* VBG to zero near 40 C (scratch runs at the corners: 19.5 units 0.45 %, 19 units 0.54 %)
XR2A VBG R2A VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2B R2A R2B VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2C R2B R2C VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2D R2C R2D VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2E R2D R2E VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2F R2E R2F VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2G R2F R2G VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2H R2G R2H VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2I R2H R2I VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2J R2I R2J VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2K R2J R2K VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2L R2K R2L VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2M R2L R2M VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2N R2M R2N VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2O R2N R2O VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2P R2O R2P VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2Q R2P R2Q VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2R R2Q R2R VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2S R2R R2S VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2T R2S E3  VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2U R2S E3  VSS sky130_fd_pr__res_high_po_1p41 l=37.5
XR2V R2S E3  VSS sky130_fd_pr__res_high_po_1p41 l=37.5
* ---- amplifier ----
* MI1/MI2: pfet input pair, 1.53 uA each, W/L = 32/16 (four fingers, Vdsat 0.19 V) near weak
* inversion for gm, 512 um2 for matching (1.5 mV sigma of Vth for the pair); bodies on the tail
* VT (own well), so the pair keeps its Vgs at the inputs' 0.45 V
XMI1  D1  VA  VT  VT  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
XMI2  V1  VB  VT  VT  sky130_fd_pr__pfet_g5v0d10v5 L=16 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
* MNL1/MNL2: nfet mirror load, W/L = 4/16 (Vdsat 0.29 V): long for output resistance, and
* strongly inverted (gm half the pair's) so their mismatch weighs half as much
XMNL1 D1  D1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL2 V1  D1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2S: two fingers of MNL's unit, so at the master's 3.1 uA it runs at MNL's current density and
* V1 rests at D1: no systematic offset at any temperature
XMN2S VC  V1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
* CC: the loop's dominant pole at V1, 2 pF (32 x 32 um MIM)
XCC   V1  VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* ---- ready flag (for pgood) ----
* RDY is high while the core regulates. There V1 rests at D1. MRDN (gate V1) and MRRN (gate D1) are
* one size, a quarter of a load unit's W at its L (0.39 uA each at D1); MRRN's current, mirrored twice
* (MRRP -> MRDP), pulls RDY up against MRDN: RDY sits near VDD while V1 is below D1 + n VT ln 2
* (about 24 mV at 27 C; V1 - D1 is -2 mV in regulation). Below about 3.6-3.85 V of VDD the master
* branch runs out of headroom (VC, about 3.6 V below VDD, reaches VSS): the amplifier's output V1
* climbs 0.4-1.2 V above D1 while VBG sags to 0.4-1.1 V, and MRDN pulls RDY down. So RDY is what tells
* a sagging VBG from a good one: against a sagging VBG, pgood's UVLO would read a 3 V supply as good.
* A ratio of 8 instead of 2 let hot corners (ss and ff, 125 C) read ready from 2.9-3.2 V, where V1's
* overdrive on the long, narrow MRDN did not beat eight times MRRN's current (scratch runs).
* V1 also passes its operating point during the start's overshoot. In the zero-current state RDY is
* undriven: pgood reads VBG itself there. 0.8 uA in regulation.
XMRRN RRY D1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRRP RRY RRY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDP RDY RRY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRDN RDY V1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- start-up ----
* MS2A-D: weak pull-up of VS, four minimum-width L = 20 um pfets in series (the model's longest),
* about 1 uA
XMS2A VS  VSS S2A VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2B S2A VSS S2B VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2C S2B VSS S2C VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2D S2C VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MS3: senses VBG, which rises only once the output branch carries current; W/L = 2/1 at Vgs =
* 1.2 V sinks tens of uA against MS2's 1 uA, so VS sits at 10 mV
XMS3  VS  VBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MS1: follower from VDD that lifts V1 while VS is high; W/L = 0.42/4, a few uA into CC
XMS1  VDD VS  V1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bgr
