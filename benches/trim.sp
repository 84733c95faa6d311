achene trim bench: power-up offset trim of int1 with its trim DAC, signcmp and calctl, the bridge halves in phase
* The short bench of the 20 mismatch seeds (architecture, Revision 2, "Offset under mismatch"; R2-2):
* only the blocks that the calibration runs through, wired as in the top cell blocks/achene.spice
* (same net names, same estimated wire loads), from EN low (operating point: bias off, bridge low, VCM
* settled by its divider) through START (16 clocks) and CAL (8 SAR steps) into RUN (MUTE low), then
* one short window of RUN in which int1 integrates open loop at the final code.
*   int1 (ota2s, trimdac) with trimref's unit current from bgr, signcmp into lsdn, bias, vcm;
*   calctl through the top cell's d_cosim instance with its kit input buffers, the kit
*   sky130_fd_sc_hd__buf_2 output buffers and lsup shifters of the signals these blocks take (en,
*   bren, run, rst1, trim[7:0]).
*   FBP/FBN: the two real hbridge halves on PVDD/PGND, both muxes fed from one bench square that
*   stands in for the P-side pwmcmp output (cmpp): 0/VDD at 250 kHz, 50 %, 5 ns edges through 50 ohm,
*   high from 1 us after each CLK rising edge to 1 us after each falling one (the triangle's
*   crossings of VH: trigen inverts CLK, pwmcmp is high while int2's output, at VH, is above the
*   triangle). In CAL (run low) each half takes INA, in RUN INB: both are the square, so the halves
*   stay in phase into the 8 ohm + 40 uH load, and their pulse-width mismatch is in the seeds.
*   int1's outputs carry int2's input network: R3/R4 (4 x 50 k res_high_po units each, as in int2)
*   into int2's summing nodes, held at VH (in CAL int2 sits in reset, a follower on CMREF = VH).
*   The unused bias outputs (int2's OTA, trigen, the two pwmcmp) end in 10 uA nfet diodes as in those
*   blocks.
* Left out, since nothing here takes them: int2, trigen, pwmcmp, the CLK and RST2 shifters (their kit
* buffer RST2 too). The board is benches/board.spice (which instantiates no top cell): one 5 V
* source with 50 mOhm to each rail and the board's decoupling, DVDD through 1 ohm, pin current
* sensors; CLK, EN and MUTE through 50 ohm with 5 ns edges (CLK from 1 us, 50 % duty, EN rises at
* 6 us, MUTE low); inputs at VCM through 100 ohm per leg; VCM bypassed by 1 uF; the speaker.
*
* Figures (benches/trim_post.py, from trim.dat):
*   offset_mv      the DC that the loop would hold at the final code: Rfb x the residual current that
*                  int1's ramp shows in RUN, i.e. |mean(OUTP-OUTN) + tau1 x slope of int1's output|
*                  over whole carrier periods of the RUN window (measure.loop_mean). tau1 = Rfb x C1:
*                  Rfb = 4 units of res_high_po_2p85 l=437.7 and C1 = 8 units of cap_mim_m3_1
*                  49.85 x 49.85 um, the schematic's values evaluated with the kit's typical model:
*                  C1 = 8 x sw_cap_mim_ca x (49.85 + dw)^2 = 8 x 2.00 fF/um2 x 50.0^2 um2 = 40.00 pF
*                  (dw = 0.15 um); Rfb = 199.99 k, the four units' res_high_po at tt and 27 C with
*                  2.5 V on the summing node (a scratch op on the kit's models). Both are the
*                  parameters rfb and c1 below; the corners' res/cap shifts and mismatch (about
*                  0.02 %) are not followed: the rows that read this bench are at tt.
*   offset_raw_mv  the same at code 128, from the first SAR step's ramp and bridge mean (CAL
*                  conditions, the half-LSB cell on), plus Rfb x ILSB/2 to take the half-LSB cell
*                  back out (design ILSB: the real cell's share spreads by about 0.3 mV over seeds,
*                  design notes, session 3)
*   t_cal_us       EN rising to DONE rising;  trim_code  the final code (the level-shifted bits)
*   offset_bridge_mv  |mean(OUTP-OUTN)| over the RUN window: the halves' width mismatch alone
* The largest step is 100 ns (architecture, Revision 2, "Run time"); tmax may be set from signoff
* (--at tmax=50n) for the check against 50 ns. benches/trim.py runs this deck in two passes
* (benches/settled.py): the operating point without device bypass, then the transient with bypass
* from a nodeset of it. rusage prints the run's time and time points at the end of trim.log.

* The board, with the top cell's file for its logic boundary models (achene_lin, achene_lout) only:
* achene is not instantiated.
.include $ROOT/benches/board.spice
* The real calibration logic, as the top cell's d_cosim instance runs it (make rtl).
.include $ROOT/benches/logic_calctl.spice

* Solver: KLU at the header's pivrel 1e-2. Cal's 1e-3 held this bench's figures but took 1.10 of
* the CPU here (two runs side by side at tt, 3.8 % more Newton iterations; design notes, "Session 4:
* run time").

.param tsq=78u tmax=100n
* Rfb and C1 at tt (see the header); ilsb is the trim DAC's design LSB, 1 uA / 256.
.param rfb=200.0k c1=40.00p ilsb=3.90625n

* No signal: both inputs at VCM through the board's 100 ohm.
VSIGP inps icm 0
VSIGN inns icm 0
* the P-side comparator's output (cmpp), as the bench square: 1 us after the CLK edges, from 4
* periods before CAL's first release (93 us: EN at 6 us, 2 clocks of reset synchroniser, 2 of input
* synchroniser, 16 of START). In START, which only lets the bias and CMFB settle with int1 in reset,
* the real cmpp follows a triangle still settling (design notes, session 2); the bench holds the
* square low there (both halves low, as with EN low), which spares about 14 % of the run's CPU.
VSQ sqs 0 pulse(0 {vdd} {tsq} 5n 5n {tclk/2-5n} {tclk})
RSQ sqs cmpp 50

* ---- logic: input buffers, calctl, output buffers (1.8 V), as in the top cell ----
XBCLK CLK 0 0 DVDD DVDD clkd sky130_fd_sc_hd__buf_2
XBEN EN 0 0 DVDD DVDD end sky130_fd_sc_hd__buf_2
XBMUTE MUTE 0 0 DVDD DVDD muted sky130_fd_sc_hd__buf_2
AIN [end muted signd DVDD DVDD clkd] [d_en d_mute d_sign d_pok d_vok d_clk] achene_lin
ACAL [d_vok d_pok d_sign d_mute d_en d_clk]
+ [d_rst2 d_done d_bren d_run d_rst1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] achene_calctl
* rst2 (int2's reset) has no block here: its digital output is left unbridged
AOUT [d_done d_bren d_run d_rst1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [q_done q_bren q_run q_rst1 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0] achene_lout
XBDONE q_done 0 0 DVDD DVDD DONE sky130_fd_sc_hd__buf_2
XBBREN q_bren 0 0 DVDD DVDD b_bren sky130_fd_sc_hd__buf_2
XBRUN q_run 0 0 DVDD DVDD b_run sky130_fd_sc_hd__buf_2
XBRST1 q_rst1 0 0 DVDD DVDD b_rst1 sky130_fd_sc_hd__buf_2
XBT7 q_t7 0 0 DVDD DVDD b_t7 sky130_fd_sc_hd__buf_2
XBT6 q_t6 0 0 DVDD DVDD b_t6 sky130_fd_sc_hd__buf_2
XBT5 q_t5 0 0 DVDD DVDD b_t5 sky130_fd_sc_hd__buf_2
XBT4 q_t4 0 0 DVDD DVDD b_t4 sky130_fd_sc_hd__buf_2
XBT3 q_t3 0 0 DVDD DVDD b_t3 sky130_fd_sc_hd__buf_2
XBT2 q_t2 0 0 DVDD DVDD b_t2 sky130_fd_sc_hd__buf_2
XBT1 q_t1 0 0 DVDD DVDD b_t1 sky130_fd_sc_hd__buf_2
XBT0 q_t0 0 0 DVDD DVDD b_t0 sky130_fd_sc_hd__buf_2

* ---- level shifters: 1.8 V -> 5 V, and the sign back to 1.8 V ----
XUEN DVDD VDD 0 end en5 lsup
XUBREN DVDD VDD 0 b_bren bren5 lsup
XURUN DVDD VDD 0 b_run run5 lsup
XURST1 DVDD VDD 0 b_rst1 rst15 lsup
XUT7 DVDD VDD 0 b_t7 t75 lsup
XUT6 DVDD VDD 0 b_t6 t65 lsup
XUT5 DVDD VDD 0 b_t5 t55 lsup
XUT4 DVDD VDD 0 b_t4 t45 lsup
XUT3 DVDD VDD 0 b_t3 t35 lsup
XUT2 DVDD VDD 0 b_t2 t25 lsup
XUT1 DVDD VDD 0 b_t1 t15 lsup
XUT0 DVDD VDD 0 b_t0 t05 lsup
XDSIGN VDD DVDD 0 sign5 signd lsdn

* ---- references ----
XBIAS VDD 0 en5 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
XVCM VDD 0 VCM VH vcm
* the bandgap, as in the top cell: the bridge halves' gate-drive clamp (VREF) and trimref's reference
XBGR VDD 0 vbg bgrdy bgr
* the trim DAC's unit current from the bandgap, as in the top cell (IB7 biases and enables it)
XTREF VDD 0 ib7 vbg ibt trimref
* bias outputs of the blocks left out: int2's OTA (L = 2, W = 4), trigen and the pwmcmps (L = 1, W = 5)
XLIB2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLIB3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLIB4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLIB5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- int1, its load, the sign comparator ----
XINT1 VDD 0 ib1 ibt INP INN VCM OUTP OUTN run5 bren5 rst15 t05 t15 t25 t35 t45 t55 t65 t75 o1p o1n int1
XSIGN VDD 0 ib6 o1p o1n run5 rst15 sign5 signcmp
* int2's R3 (o1p to its SA) and R4 (o1n to SB), as int2_net draws them
XR3a o1p R3m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR3b R3m1 R3m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR3c R3m2 R3m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR3d R3m3 s2a 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR4a o1n R4m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR4b R4m1 R4m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR4c R4m2 R4m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XR4d R4m3 s2b 0 sky130_fd_pr__res_high_po_2p85 l=437.7
ES2A s2a 0 VH 0 1
ES2B s2b 0 VH 0 1

* ---- bridge: both halves from the square (INA in CAL, INB in RUN) ----
XHBP pvddi pgndi cmpp cmpp run5 bren5 vbg hop hbridge
XHBN pvddi pgndi cmpp cmpp run5 bren5 vbg hon hbridge

* ---- estimated wire loads of the top cell, for the nets here ----
CWCLK clkd 0 30f
CWEN end 0 30f
CWMUTE muted 0 20f
CWSIGND signd 0 20f
CWEN5 en5 0 40f
CWBREN5 bren5 0 120f
CWRUN5 run5 0 150f
CWRST15 rst15 0 60f
CWT0 t05 0 20f
CWT1 t15 0 20f
CWT2 t25 0 20f
CWT3 t35 0 20f
CWT4 t45 0 20f
CWT5 t55 0 20f
CWT6 t65 0 20f
CWT7 t75 0 20f
CWSIGN5 sign5 0 20f
CWIB1 ib1 0 30f
CWIB6 ib6 0 30f
CWIB7 ib7 0 30f
CWIBT ibt 0 30f
CWVBG vbg 0 60f
CWVH VH 0 80f
CWO1P o1p 0 60f
CWO1N o1n 0 60f
CWCMPP cmpp 0 60f
CWINP INP 0 150f
CWINN INN 0 150f
CWVCM VCM 0 200f
CWDONE DONE 0 30f
RWOUTP hop OUTP 0.02
RWOUTN hon OUTN 0.02
CWOUTP hop 0 1p
CWOUTN hon 0 1p
RWPVDD PVDD pvddi 0.01
RWPGND 0 pgndi 0.01
CWPVDD pvddi pgndi 2p

* i(VIVDD) and i(VIPVDD) for the start check of the two passes (benches/settled.py)
.save v(OUTP) v(OUTN) v(EN) v(DONE) v(o1p) v(o1n) v(rst15) v(run5) v(t05) v(t15) v(t25) v(t35)
+ v(t45) v(t55) v(t65) v(t75) i(VIVDD) i(VIPVDD)

* DONE and RUN at about 317 us; the RUN window is 1 us + 5 whole periods after RUN
.tran 5n 339u 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(OUTP) v(OUTN) v(EN) v(DONE) v(o1p) v(o1n) v(rst15) v(run5) v(t05) v(t15) v(t25)
+ v(t35) v(t45) v(t55) v(t65) v(t75) i(VIVDD) i(VIPVDD)
rusage all
.endc
.end
