* pgood: supply supervision of achene-bridge. Always on while VDD is present (no EN, no `bias`): it
* has its own bias from VDD, so it works before the driver is enabled.
* Ports: VDD VSS DVDD VBG RDY VCM POK VOK REF
*   VBG, RDY  the bandgap's output (gate loads only, through an RC here) and its ready flag (bgr)
*   VCM       the bypassed mid-rail pin (gate loads only)
*   POK       5 V: VDD above UVLO, DVDD inside its range, the bandgap in regulation, held 20 us
*   VOK       5 V: POK and VCM within 10 mV of VDD/2
*   REF       VDD/2 + 4 mV from the window string, the precharge's target (vcmpre; gate load)
* POK and VOK reach calctl through lsdn; each has a pull-down gated by DVDD (MKP, MKV), so that with
* VDD absent and DVDD present calctl reads "not good"; with DVDD absent the 1.8 V side is at 0 V.
*
* Conditions:
*   u   UVLO: VDD x 7/24 > VBG, 4.24 V rising (VBG 1.2357 V at tt); once u is good MSU opens and
*       the tap becomes VDD x 7.5/24.5, 4.04 V falling. The tap is switched by u itself: positive
*       feedback, the tap jumps 4.9 % (60 mV at the comparator) the way the comparator went.
*   d   DVDD: DVDD x 14/17 > VBG, 1.50 V rising; once good MSD shorts half a unit of the top:
*       DVDD x 14/16.5, 1.46 V falling. Same kind of positive feedback.
*   Both comparators also have a fast hysteresis of a few mV inside (pgood_cmp), which moves each
*   falling edge about 15 mV of VDD lower: 4.00-4.01 V and 1.44-1.45 V at the corners.
*   rd  bgr's RDY: its core regulates. Below 3.6-3.85 V of VDD the bandgap sags (0.4-1.1 V at 2-3.5 V
*       of VDD), and against a sagging VBG the UVLO tap reads a 3 V supply as good (scratch ramps at
*       five corners); RDY, not VBG's level, says when VBG can be trusted.
*   b   VBG above an nfet's gate voltage at 1 uA (0.66-0.94 V over the corners): catches the
*       zero-current state, where VBG = 0 and RDY is undriven.
* POK is the four, held for 20 us by a timer (CT charged by 0.25 uA, reset at once when any fails):
* VBG overshoots to 1.8-3.0 V for about 1 us in its start and the flags settle only after it.
* Tolerance, 3 sigma: VBG's mismatch (sigma 1.25 %, bgr's notes) dominates; a divider's ratio (200 k
* units of 297 um2, 0.12 % each: 0.05 % for 7 against 17) and a comparator's offset (about 2 mV at
* 1.23 V, 0.16 %) add little: 3.8 % of each threshold. UVLO rising 4.22-4.24 V over the corners:
* at most 4.40 V at 3 sigma, below the 4.5 V range; falling 4.00-4.01 V: at least 3.84 V, where the
* bandgap still holds 1 % at the four locked corners (it does down to 3.52-3.79 V). DVDD rising
* 1.50 V: at most 1.56 V, below the 1.62 V range. Over 20 seeds at tt the UVLO's rising edge had a
* sigma of 34 mV (0.8 %). (pgood bench, schematic.)
*
* VCM window: a private string (12 units of 200 k and two small taps, 2 uA) puts thi and tli at
* VDD/2 +-10 mV, so that the VH divider stays unloaded (trigen and int2 read it). wlo = VCM above
* tli, whi = VCM below thi; VOK = wlo, whi and POK. No hysteresis: VCM crosses an edge once, at the
* precharge's pace, and then settles near REF, 10 mV inside. In RUN VOK may follow 20 kHz ripple on
* VDD (VH moves, VCM does not): calctl reads VOK only while it waits to start, and the precharge is
* then off (vcmpre's OFF is calctl's BREN).
* Current: bias 2 uA, five comparators 2 uA each, dividers and string 3.5 uA: 14.9 uA at tt (pgood
* bench, pgood_ua), 10.8-20.9 uA over the corners; 0.4-0.7 uA from DVDD.
.subckt pgood VDD VSS DVDD VBG RDY VCM POK VOK REF
* ---- bias: (VDD - Vsg)/2 Mohm into a pfet diode of two units, 2 uA at 5 V (1.5-2.2 uA from 4 to
* 5.5 V); every current here is a copy of one unit (1 uA). Long poly (0.35 um, 2 x 1000 um) ----
XMB1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB1 PB  rb1 VSS sky130_fd_pr__res_high_po_0p35 l=1000
XRB2 rb1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000

* ---- VBG as the comparators see it: through 1 Mohm (0.35 x 1000 um poly) onto 2 pF (32 x 32 um
* MIM), so that a comparator's swing (its tail moves by volts when DVDD goes) kicks this node, not
* the bridge halves' gate-drive reference: when DVDD went, VBG moved 19 mV with the comparators on
* VBG itself, 13 mV through 100 k and 6.6 mV through 1 Mohm (pgood bench, case B, tt, scratch;
* vbg_kick_mv). Time constant with VBG's own 170 k: 2.3 us, against the 20 us hold ----
XRVF VBG vbgf VSS sky130_fd_pr__res_high_po_0p35 l=1000
XCVF vbgf VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* ---- UVLO divider: res_high_po 0.69 um units of 200 k (l = 430 um) and one of 100 k (l = 215 um),
* VDD - 17 units - tu - 7 units - xu - half unit - VSS (5.0 Mohm, 1 uA at 5 V); MSU shorts the half
* unit while u is low (1-2 kohm on, 0.01 of it): tu = VDD x 7/24 rising, VDD x 7.5/24.5 once good ----
XRU01 VDD u01 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU02 u01 u02 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU03 u02 u03 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU04 u03 u04 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU05 u04 u05 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU06 u05 u06 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU07 u06 u07 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU08 u07 u08 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU09 u08 u09 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU10 u09 u10 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU11 u10 u11 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU12 u11 u12 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU13 u12 u13 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU14 u13 u14 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU15 u14 u15 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU16 u15 u16 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU17 u16 tu VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU18 tu u18 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU19 u18 u19 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU20 u19 u20 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU21 u20 u21 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU22 u21 u22 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU23 u22 u23 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU24 u23 xu VSS sky130_fd_pr__res_high_po_0p69 l=430
XRU25 xu  VSS VSS sky130_fd_pr__res_high_po_0p69 l=215
* 2 pF on the tap (32 x 32 um MIM; with the divider's 1 Mohm, 2 us): a comparator's flip kicked the
* bare tap back through its gate, and u switched three times at its falling edge on some seeds
XCTU tu VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XMSU xu ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCU VDD VSS PB tu vbgf u pgood_cmp
XIU u ub VDD VSS pgood_inv

* ---- DVDD divider (0.53 uA from DVDD): DVDD - half unit - xd - half unit - 2 units - td - 14 units
* - VSS; MSD shorts the first half unit while d is good (gate at VDD, source near 1.8 V: about 2.5 V
* of drive): td = DVDD x 14/17 rising, DVDD x 14/16.5 once good ----
XRD01 DVDD xd  VSS sky130_fd_pr__res_high_po_0p69 l=215
XRD1B xd  d01 VSS sky130_fd_pr__res_high_po_0p69 l=215
XRD02 d01 d02 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD03 d02 td VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD04 td d04 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD05 d04 d05 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD06 d05 d06 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD07 d06 d07 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD08 d07 d08 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD09 d08 d09 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD10 d09 d10 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD11 d10 d11 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD12 d11 d12 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD13 d12 d13 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD14 d13 d14 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD15 d14 d15 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD16 d15 d16 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRD17 d16 VSS VSS sky130_fd_pr__res_high_po_0p69 l=430
XCTD td VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XMSD DVDD d xd VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD VDD VSS PB td vbgf d pgood_cmp

* ---- bandgap flags: RDY squared up; VBG against an nfet at 1 uA (W/L = 4/1) ----
XIR1 RDY rdb VDD VSS pgood_inv
XIR2 rdb rd  VDD VSS pgood_inv
XMBL bl PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN bl vbgf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB bl b VDD VSS pgood_inv

* ---- POK: NAND of the four resets the timer; CT (2 pF, 32 x 32 um MIM) charged by a quarter unit
* (four unit pfets in series, 0.25 uA at 5 V): CT reaches the inverter's threshold (about VDD/2) in
* about 20 us, from VDD/(2 x 0.25 uA) x 2 pF. The inverter on CT is long (L = 4) so that its
* through-current while CT passes its threshold stays a few uA ----
XNALL u d rd b nall VDD VSS pgood_nand4
XMTC1 tc1 PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC2 tc2 PB  tc1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC3 tc3 PB  tc2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTC4 tm  PB  tc3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTR  tm  nall VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCT   tm  VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XMTP tmb tm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN tmb tm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPK tmb pk VDD VSS pgood_inv
* output to lsdn (about 60 fF of wire and gates); MKP holds it low while VDD is absent
XIPO pk  pkb VDD VSS pgood_inv
XIPO2 pkb POK VDD VSS pgood_inv
XMKP POK DVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- VCM window string (2 uA): VDD - 6 x 200 k - thi - 2.9 k - REF - 6.9 k - tli - 6 x 200 k - VSS:
* thi and tli at VDD/2 +-10 mV (2.04 uA at tt), REF at VDD/2 + 4 mV (vcmpre's target: it settles
* 3.4-5.2 mV below its REF over the corners); the taps follow VDD's ratio, not its volts ----
XRW01 VDD w01 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW02 w01 w02 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW03 w02 w03 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW04 w03 w04 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW05 w04 w05 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW06 w05 thi VSS sky130_fd_pr__res_high_po_0p69 l=430
XRWB1 thi REF VSS sky130_fd_pr__res_high_po_1p41 l=11.7
XRWB2 REF tli VSS sky130_fd_pr__res_high_po_1p41 l=29.0
* 2 pF on REF (32 x 32 um MIM): vcmpre's pair kicks its gate when BREN switches its tail, and
* without it VOK dipped for 0.3 us through the neighbouring taps as BREN rose (scratch, tt)
XCREF REF VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
XRW07 tli w07 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW08 w07 w08 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW09 w08 w09 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW10 w09 w10 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW11 w10 w11 VSS sky130_fd_pr__res_high_po_0p69 l=430
XRW12 w11 VSS VSS sky130_fd_pr__res_high_po_0p69 l=430
XCL VDD VSS PB VCM tli wlo pgood_cmpw
XCH VDD VSS PB thi VCM whi pgood_cmpw

* ---- VOK ----
XNV wlo whi pk vkb VDD VSS pgood_nand3
XIVO vkb VOK VDD VSS pgood_inv
XMKV VOK DVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pgood

* pgood_cmp: OUT = VDD while INP > INN. PMOS pair (16/8 um, 128 um2 each) on a 1 uA tail, bodies on
* the tail (own well) so that inputs from 0 to about VDD - 1.5 V work; NMOS mirror load (4/8 um);
* NMOS common-source second stage on a 1 uA pfet; inverter. For the UVLO and DVDD comparators,
* whose offset (about 2 mV sigma) is small beside VBG's 15 mV; 512 um2 pairs there kicked VBG by
* 20 mV instead of 7 when DVDD went (scratch, tt).
.subckt pgood_cmp VDD VSS PB INP INN OUT
XMT  t   PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1  a   INP t   t   sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=2 ad=3.48 as=3.48 pd=24.43 ps=24.43
XM2  x   INN t   t   sky130_fd_pr__pfet_g5v0d10v5 L=8 W=16 nf=2 ad=3.48 as=3.48 pd=24.43 ps=24.43
XM3  a   a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4  x   a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5  y   x   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  y   PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7  OUT y   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8  OUT y   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast hysteresis: while OUT is high (y low) MH2 lets about 36 nA (three 0.42/20 um pfets in series
* on PB, a 1/30 copy of the unit) into x, so OUT stays high until INP is about 36 nA/gm (3 mV) below
* INN. The divider's switch gives the large hysteresis but only as fast as the tap's 2 pF allow
* (2 us); without this the output bounced once at its falling edge on two of 20 seeds on a 1.5 V/ms
* ramp. With one such pfet (108 nA) the UVLO's falling edge moved 50 mV lower (scratch, tt)
XMH1 h1  PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH3 h2  PB  h1  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH4 h   PB  h2  VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH2 x   y   h   VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pgood_cmp

* pgood_cmpw: the window's comparator, as pgood_cmp with a PMOS pair of 32/16 um (512 um2 each) and
* loads of 8/16 um: with pgood_cmp's sizes the window's edges spread with a sigma of about 2 mV over
* 20 seeds at tt (signoff sim pgood --samples 20): inner edge down to 5.4 mV, outer up to 15.0 mV.
.subckt pgood_cmpw VDD VSS PB INP INN OUT
XMT  t   PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1  a   INP t   t   sky130_fd_pr__pfet_g5v0d10v5 L=16 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
XM2  x   INN t   t   sky130_fd_pr__pfet_g5v0d10v5 L=16 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
XM3  a   a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XM4  x   a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XM5  y   x   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  y   PB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7  OUT y   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8  OUT y   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pgood_cmpw

* 5 V logic of pgood: minimum-length g5v0d10v5, pfets twice the nfets' width
.subckt pgood_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pgood_inv

.subckt pgood_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A n1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB n1 B n2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC n2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pgood_nand3

.subckt pgood_nand4 A B C D Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC Y C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD Y D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y A n1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB n1 B n2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC n2 C n3  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND n3 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pgood_nand4
