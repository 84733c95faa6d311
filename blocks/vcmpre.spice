* vcmpre: current-limited precharge of the VCM pin, a transconductor that drives the pin towards REF
* (VDD/2 + 4 mV, from pgood's window string) while OFF is low. Ports: VDD VSS VCM REF OFF.
* OFF is calctl's BREN (5 V): the precharge runs while calctl holds the bridge off (IDLE: EN low,
* POK low, or waiting for VOK, which also covers EN tied high at power-up) and is off from START on,
* RUN included, whatever VCM does then (a supply step, 20 kHz ripple on VDD). With DVDD absent
* lsup's output, and so OFF, is low: the precharge runs.
* Why a transconductor and not a switch: a switch from VDD or VSS through a resistor, commanded by
* the window comparators, made a bang-bang loop around the pin with no solution outside the window,
* and a bench's operating point with the precharge armed failed gmin and source stepping (pgood
* bench, scratch). This loop is linear: the current into the pin is B x (Ia - Ib), rectified into
* an up half (MPO) and a down half (MNO), Ia and Ib the currents of a PMOS pair (VCM against REF) on
* a tail It; it saturates at B x It either way and fades to zero as VCM reaches REF. B = 500,
* It = 4 uA nominal: 1.0-1.95 mA at most over the corners (pre_peak_ma), so the 1 uF pin reaches
* VDD/2 from 0 V in 1.8-2.9 ms (vcm_settle_ms) against the divider's 100 k x 1 uF = 100 ms.
* Loop: gm into the pin's 1 uF, one pole; 4-6 mS 24 mV off REF, crossover 0.64-0.94 kHz and
* 89.5-89.9 deg of phase margin (pre_fc_khz, pre_pm_deg); the mirrors' poles sit above 1 MHz.
* Offset: the rectifiers' copies sit at unequal drain voltages (MNA2 at VDD - 1 V, MPC3 near VSS),
* so the loop settles 3.4-5.2 mV below REF over the corners (scratch DC sweeps, 64 um2 pair); REF
* is put 4 mV above VDD/2 for it. The pair (256 um2 each) and the mirrors add about 1-2 mV (sigma).
* Off: the output gates sit on their rails (MPX, MNX) while the pair and the rectifiers stay biased;
* the output drains (about 2 pF) hang on the pin beside its 1 uF, so the divider's 20 kHz
* attenuation stays (vcm_atten) and the off current into the pin is leakage (pre_run_ua,
* pre_ripple_ua). From VDD: about 10 uA off, 30 uA on with VCM at REF (scratch, tt).
.subckt vcmpre VDD VSS VCM REF OFF
* ---- bias: (VDD - Vsg)/2 Mohm into a pfet diode, 2 uA at 5 V; the tail is two units (4 uA). Always
* on, OFF or not: switching the tail off kicked REF through the pair's gate as BREN switched (VOK
* dipped for a few us on mismatch seeds), and an unbiased pair left its nodes without a DC path
* (an operating point failed on a seed) ----
XIOP on OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XION on OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB  pq pq  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB1 pq  rq1 VSS sky130_fd_pr__res_high_po_0p35 l=1000
XRB2 rq1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1000
* ---- pair: M1 on VCM, M2 on REF, 256 um2 each, bodies on the tail ----
XMT  t   pq  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1  a   VCM t   t   sky130_fd_pr__pfet_g5v0d10v5 L=8 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
XM2  b   REF t   t   sky130_fd_pr__pfet_g5v0d10v5 L=8 W=32 nf=4 ad=5.8 as=5.8 pd=40.36 ps=40.36
XMNA a   a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB b   b   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- rectifiers: node p carries (Ia - Ib) into MPP when positive, node q (Ib - Ia) into MNQ ----
XMNA2 p  a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA3 q  a   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 c  b   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC  c  c   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC2 p  c   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPC3 q  c   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=8 nf=2 ad=1.74 as=1.74 pd=12.43 ps=12.43
XMPP  p  p   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ  q  q   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- outputs: 500 x MPP and 500 x MNQ, in 25 um fingers ----
XMPO VCM p   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1000 nf=40 ad=148.6 as=148.6 pd=1025.3 ps=1025.3
XMNO VCM q   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=500 nf=20 ad=76.1 as=76.1 pd=525.3 ps=525.3
* ---- off: output gates to their rails (MPX takes MNA2's Ia, MNX MPC3's Ib, a few uA each) ----
XMPX p   on  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX q   OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vcmpre
