* achene: top cell of achene-bridge, a filterless class-D BTL speaker driver on SKY130.
* Instances, wiring and estimated wire loads only; every block is its own file in blocks/.
* The calibration logic calctl (rtl/calctl.sv) runs through ngspice's d_cosim with Icarus as the
* instance ACAL of model achene_calctl. The deck defines that model, so that a bench chooses the
* logic: benches/logic_calctl.spice runs the real calctl (build/rtl/calctl_cosim.vvp, `make rtl`),
* benches/logic_run_hold.spice a bench module that holds calctl's RUN outputs. Its inputs are
* taken after kit input buffers, its outputs enter the analog through kit sky130_fd_sc_hd__buf_2
* cells (DVDD) and lsup.
*
* Ports:
*   VDD VSS     5 V analog supply          PVDD PGND  5 V bridge supply
*   DVDD        1.8 V logic supply         INP INN    differential input, CM = VCM
*   OUTP OUTN   bridge outputs             VCM        mid-rail AC ground pin (bypassed off chip)
*   CLK EN MUTE 1.8 V inputs               DONE       1.8 V output: trim code final
*
* Supply supervision: pgood's POK (VDD above UVLO, DVDD in range, the bandgap in regulation) and VOK
* (POK and VCM within 10 mV of VDD/2) reach calctl's pok and vok through lsdn; vcmpre precharges the
* VCM pin while calctl holds the bridge off (BREN low). With EN low and VCM settled, as the
* whole-driver benches take their operating point, both read good, so START counts its 16 clocks
* from EN as before. Not yet: POK as calctl's asynchronous reset (R3-2; signoff/pending).

* Logic boundary of the co-simulated calctl: thresholds at DVDD/2, outputs at the DVDD rail.
* These model the register pins of calctl only; every signal reaches the analog through kit cells.
.model achene_lin adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model achene_lout dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p

.subckt achene VDD VSS PVDD PGND DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE

* ---- logic: input buffers, calctl, output buffers (1.8 V) ----
XBCLK CLK VSS VSS DVDD DVDD clkd sky130_fd_sc_hd__buf_2
XBEN EN VSS VSS DVDD DVDD end sky130_fd_sc_hd__buf_2
XBMUTE MUTE VSS VSS DVDD DVDD muted sky130_fd_sc_hd__buf_2
AIN [end muted signd pokd vokd clkd] [d_en d_mute d_sign d_pok d_vok d_clk] achene_lin
* in = {vok, pok, sign, mute, en, clk}; out = {rst2, done, bren, run, rst1, trim[7:0]}
* (MSB first, as d_cosim maps a vector port)
ACAL [d_vok d_pok d_sign d_mute d_en d_clk]
+ [d_rst2 d_done d_bren d_run d_rst1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] achene_calctl
AOUT [d_rst2 d_done d_bren d_run d_rst1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [q_rst2 q_done q_bren q_run q_rst1 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0] achene_lout
XBDONE q_done VSS VSS DVDD DVDD DONE sky130_fd_sc_hd__buf_2
XBBREN q_bren VSS VSS DVDD DVDD b_bren sky130_fd_sc_hd__buf_2
XBRUN q_run VSS VSS DVDD DVDD b_run sky130_fd_sc_hd__buf_2
XBRST1 q_rst1 VSS VSS DVDD DVDD b_rst1 sky130_fd_sc_hd__buf_2
XBRST2 q_rst2 VSS VSS DVDD DVDD b_rst2 sky130_fd_sc_hd__buf_2
XBT7 q_t7 VSS VSS DVDD DVDD b_t7 sky130_fd_sc_hd__buf_2
XBT6 q_t6 VSS VSS DVDD DVDD b_t6 sky130_fd_sc_hd__buf_2
XBT5 q_t5 VSS VSS DVDD DVDD b_t5 sky130_fd_sc_hd__buf_2
XBT4 q_t4 VSS VSS DVDD DVDD b_t4 sky130_fd_sc_hd__buf_2
XBT3 q_t3 VSS VSS DVDD DVDD b_t3 sky130_fd_sc_hd__buf_2
XBT2 q_t2 VSS VSS DVDD DVDD b_t2 sky130_fd_sc_hd__buf_2
XBT1 q_t1 VSS VSS DVDD DVDD b_t1 sky130_fd_sc_hd__buf_2
XBT0 q_t0 VSS VSS DVDD DVDD b_t0 sky130_fd_sc_hd__buf_2

* ---- level shifters: 1.8 V -> 5 V ----
XUCLK DVDD VDD VSS clkd clk5 lsup
XUEN DVDD VDD VSS end en5 lsup
XUBREN DVDD VDD VSS b_bren bren5 lsup
XURUN DVDD VDD VSS b_run run5 lsup
XURST1 DVDD VDD VSS b_rst1 rst15 lsup
XURST2 DVDD VDD VSS b_rst2 rst25 lsup
XUT7 DVDD VDD VSS b_t7 t75 lsup
XUT6 DVDD VDD VSS b_t6 t65 lsup
XUT5 DVDD VDD VSS b_t5 t55 lsup
XUT4 DVDD VDD VSS b_t4 t45 lsup
XUT3 DVDD VDD VSS b_t3 t35 lsup
XUT2 DVDD VDD VSS b_t2 t25 lsup
XUT1 DVDD VDD VSS b_t1 t15 lsup
XUT0 DVDD VDD VSS b_t0 t05 lsup
* 5 V -> 1.8 V: the sign comparator's decision, and pgood's POK and VOK
XDSIGN VDD DVDD VSS sign5 signd lsdn
XDPOK VDD DVDD VSS pok5 pokd lsdn
XDVOK VDD DVDD VSS vok5 vokd lsdn

* ---- references ----
XBIAS VDD VSS en5 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
XVCM VDD VSS VCM VH vcm
* bandgap: VBG sets the bridge halves' gate-drive clamp (VREF), the trim DAC's unit current and
* pgood's thresholds; RDY is its core's ready flag
XBGR VDD VSS vbg bgrdy bgr
* the trim DAC's unit current: 2 VBG over a res_high_po like Rfb's, biased and enabled by IB7 (R2-4)
XTREF VDD VSS ib7 vbg ibt trimref
* supply supervision (UVLO, DVDD, bandgap ready, VCM window) and the VCM pin's precharge
XPG VDD VSS DVDD vbg bgrdy VCM pok5 vok5 pgref pgood
* the precharge runs while calctl holds the bridge off (bren low: IDLE, EN low or POK low)
XPRE VDD VSS VCM pgref bren5 vcmpre

* ---- loop: integrators, triangle, comparators ----
XINT1 VDD VSS ib1 ibt INP INN VCM OUTP OUTN run5 bren5 rst15 t05 t15 t25 t35 t45 t55 t65 t75 o1p o1n int1
XINT2 VDD VSS ib2 o1p o1n VH OUTP OUTN rst25 o2p o2n int2
XTRI VDD VSS ib3 clk5 VH tri trigen
XCMPP VDD VSS ib4 o2p tri cmpp pwmcmp
XCMPN VDD VSS ib5 o2n tri cmpn pwmcmp
XSIGN VDD VSS ib6 o1p o1n run5 rst15 sign5 signcmp

* ---- bridge: in CAL and MUTED (run low) the P-side comparator drives both halves ----
XHBP pvddi pgndi cmpp cmpp run5 bren5 vbg hop hbridge
XHBN pvddi pgndi cmpp cmpn run5 bren5 vbg hon hbridge

* ---- estimated wire loads: about 0.1 fF/um of route, plus pin-to-block runs ----
CWCLK clkd VSS 30f
CWEN end VSS 30f
CWMUTE muted VSS 20f
CWSIGND signd VSS 20f
CWCLK5 clk5 VSS 60f
CWEN5 en5 VSS 40f
CWBREN5 bren5 VSS 120f
CWRUN5 run5 VSS 150f
CWRST15 rst15 VSS 60f
CWRST25 rst25 VSS 40f
CWT0 t05 VSS 20f
CWT1 t15 VSS 20f
CWT2 t25 VSS 20f
CWT3 t35 VSS 20f
CWT4 t45 VSS 20f
CWT5 t55 VSS 20f
CWT6 t65 VSS 20f
CWT7 t75 VSS 20f
CWSIGN5 sign5 VSS 20f
CWPOK5 pok5 VSS 50f
CWVOK5 vok5 VSS 50f
CWPOKD pokd VSS 20f
CWVOKD vokd VSS 20f
CWBGRDY bgrdy VSS 20f
CWPGREF pgref VSS 30f
CWIB1 ib1 VSS 30f
CWIB2 ib2 VSS 50f
CWIB3 ib3 VSS 50f
CWIB4 ib4 VSS 50f
CWIB5 ib5 VSS 50f
CWIB6 ib6 VSS 30f
CWIB7 ib7 VSS 30f
CWIBT ibt VSS 30f
CWVBG vbg VSS 60f
CWVH VH VSS 80f
CWO1P o1p VSS 60f
CWO1N o1n VSS 60f
CWO2P o2p VSS 40f
CWO2N o2n VSS 40f
CWTRI tri VSS 60f
CWCMPP cmpp VSS 60f
CWCMPN cmpn VSS 30f
* Pin nets: the bond-pad run to each block
CWINP INP VSS 150f
CWINN INN VSS 150f
CWVCM VCM VSS 200f
CWDONE DONE VSS 30f
* Bridge nets: wide metal from the switches to the pads, 20 mOhm and 1 pF each output, 10 mOhm
* each supply; the feedback resistors tap the pad side.
RWOUTP hop OUTP 0.02
RWOUTN hon OUTN 0.02
CWOUTP hop PGND 1p
CWOUTN hon PGND 1p
RWPVDD PVDD pvddi 0.01
RWPGND PGND pgndi 0.01
CWPVDD pvddi pgndi 2p
.ends achene
