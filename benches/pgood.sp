* pgood: supply supervision and the VCM precharge at the corner's process, vdd, dvdd and temp
* Each case has its own pgood, vcm (the pin with its 1 uF and 30 mOhm of ESR), vcmpre, the real bgr on
* the same supply, lsup for calctl's BREN (the precharge's OFF) and two lsdn whose outputs drive kit
* buf_2 cells on DVDD (calctl's inputs); POK and VOK carry 50 fF of wire each. Supplies through
* 50 mOhm with 1 uF at the pins.
* A  power-up: DVDD first, VDD 0 -> vdd in 20 us from 10 us, BREN low (calctl in IDLE) until 3 ms;
*    from 3.05 ms 100 mV peak of 20 kHz ripple on VDD for three periods (RUN's ripple, as psrr).
*    vcm_settle_ms: from VDD's arrival at vdd (30 us) to VOK at calctl's input (DVDD/2);
*    vcm_at_vok_mv: VCM - VDD/2 then; pre_peak_ma: the precharge's largest current;
*    pre_ripple_ua: its largest current during the ripple (BREN high: must stay off).
*    A's operating point (BREN high, as in RUN): pgood_ua and pgood_dvdd_ua, pgood's own supply
*    currents; vcm_atten, VDD over VCM at 20 kHz in the small-signal analysis there.
* B  the bandgap from its zero-current state (bgr bench's case D) at steady vdd and dvdd, VCM driven
*    through 100 ohm from vdd/2, BREN high: POK must wait for VBG. Then DVDD absent from 0.1 to
*    0.2 ms (dvdd_absent_v: POK and VOK on the 5 V side at their highest), 1.3 V, up to dvdd, down
*    to 1.3 V and up again at 2 V/ms: dvdd_rise_v, dvdd_fall_v where the DVDD comparator's output
*    d rises and falls. From 1.4 ms VCM goes down to -20 mV, up to +20 mV and back at 0.1 mV/us: the
*    window's edges where the comparators' outputs wlo and whi switch, window_mv the larger distance
*    from VDD/2 at which VCM leaves, window_in_mv the smaller at which it enters (mV); pre_run_ua:
*    the precharge's largest current meanwhile (BREN high: must stay off).
*    B's operating point has BREN low and VCM 20 mV below VDD/2: the precharge's transconductance
*    gm(f) from the small-signal analysis, with the pin's own impedance Z(f) (a copy of vcm, 1 uF
*    and its ESR, case Z) gives the precharge loop's gain gm Z: pre_fc_khz its crossover and
*    pre_pm_deg its phase margin.
*    pok_after_vbg_us: POK's rise at calctl's input minus the last time VBG was outside 1 % of its
*    final value, the smaller of A and B; pok_false_v: calctl's POK and VOK inputs at their highest
*    before then, and in A before VDD arrives (VDD absent, DVDD present).
* C  VDD 0 -> vdd in 0.6 ms (a slow supply, through the bandgap's sag below 3.6-3.85 V), held, then
*    down to 3.9 V and back at 1.5 V/ms, BREN low. pok_rise_slow_v: VDD when POK reaches calctl;
*    uvlo_fall_v, uvlo_rise_v: VDD where the UVLO comparator's output u falls and rises again (the
*    internal node, so the 20 us hold is not in them; the tap's 2 us and the comparator's delay
*    move each by a few mV the way the ramp goes); pok_fall_v: VDD when calctl's POK falls;
*    uvlo_hyst_mv.
* chatter: transitions of the comparators' outputs, POK and VOK beyond those the stimulus asks for
*    (A: POK 1, VOK 1 before the ripple; B: POK 1 before DVDD goes, d 3, wlo 2, whi 2; C: u 2 and
*    POK 2 after the slow rise, POK 1 in it): hysteresis by positive feedback must switch once.
* A figure that a case cannot give (an edge that never came) prints nothing and says why.

* ---------------- case A: power-up, then ripple ----------------
VSA sa 0 DC {vdd} AC 1 PWL(0 0 10u 0 30u {vdd})
VRA sa2 sa SIN(0 0.1 20k 3.05m)
RSA sa2 vdda 0.05
CBA vdda 0 1u
VDA dvda 0 {dvdd}
XBA vdda 0 vbga rdya bgr
XVA vdda 0 vcma vha vcm
CVA vcma cvea 1u
RVA cvea 0 0.03
VIVA vdda vddpa 0
VIDA dvda dvdpa 0
XPA vddpa 0 dvdpa vbga rdya vcma poka voka refa pgood
VIPA vcma pca 0
XRA vdda 0 pca refa brena vcmpre
* calctl's bridge enable: low (IDLE) until 3 ms, through lsup as in the top cell; high for the
* operating point (RUN)
VBRA brs 0 DC {dvdd} PWL(0 0 3.0m 0 3.005m {dvdd})
RBRA brs brd 50
XUA dvda vdda 0 brd brena lsup
CWPA poka 0 50f
CWVA voka 0 50f
XDPA vdda dvda 0 poka pokda lsdn
XDVA vdda dvda 0 voka vokda lsdn
XBPA pokda 0 0 dvda dvda pokba sky130_fd_sc_hd__buf_2
XBVA vokda 0 0 dvda dvda vokba sky130_fd_sc_hd__buf_2

* ---------------- case B: bandgap from zero, DVDD, window ----------------
VSB sb 0 {vdd}
RSB sb vddb 0.05
CBB vddb 0 1u
VDB dvdb 0 PWL(0 {dvdd} 0.1m {dvdd} 0.105m 0 0.2m 0 0.205m 1.3 {0.205m+(dvdd-1.3)/2k} {dvdd}
+ 0.6m {dvdd} {0.6m+(dvdd-1.3)/2k} 1.3 1.0m 1.3 {1.0m+(dvdd-1.3)/2k} {dvdd})
XBB vddb 0 vbgb rdyb bgr
XVB vddb 0 vcmb vhb vcm
VCB vcs 0 DC {vdd/2-0.02} AC 1 PWL(0 {vdd/2} 1.4m {vdd/2} 1.6m {vdd/2-0.02} 2.0m {vdd/2+0.02} 2.2m {vdd/2})
RCB vcs vcmb 100
XPB vddb 0 dvdb vbgb rdyb vcmb pokb vokb refb pgood
VIPB vcmb pcb 0
XRB vddb 0 pcb refb brenb vcmpre
* BREN: high in the transient (RUN: the precharge off while the bench drives VCM), low for the
* operating point (the precharge on, for its transconductance)
VBRB brsb 0 DC 0 PWL(0 {dvdd} 1 {dvdd})
XUB dvdb vddb 0 brsb brenb lsup
CWPB pokb 0 50f
CWVB vokb 0 50f
XDPB vddb dvdb 0 pokb pokdb lsdn
XDVB vddb dvdb 0 vokb vokdb lsdn
XBPB pokdb 0 0 dvdb dvdb pokbb sky130_fd_sc_hd__buf_2
XBVB vokdb 0 0 dvdb dvdb vokbb sky130_fd_sc_hd__buf_2
.ic v(xbb.vg)={vdd} v(xbb.vc)={vdd} v(xbb.va)=0 v(xbb.vb)=0 v(xbb.e2)=0 v(vbgb)=0 v(xbb.e3)=0
+ v(xbb.vt)=0 v(xbb.d1)=0 v(xbb.v1)=0 v(xbb.vs)=0

* ---------------- case C: slow power-up, then UVLO down and up ----------------
VSC sc 0 DC {vdd} PWL(0 0 0.6m {vdd} 0.7m {vdd} {0.7m+(vdd-3.9)/1.5k} 3.9 {0.7m+2*(vdd-3.9)/1.5k} {vdd})
RSC sc vddc 0.05
CBC vddc 0 1u
VDC dvdc 0 {dvdd}
XBC vddc 0 vbgc rdyc bgr
XVC vddc 0 vcmc vhc vcm
CVC vcmc cvec 1u
RVC cvec 0 0.03
XPC vddc 0 dvdc vbgc rdyc vcmc pokc vokc refc pgood
XRC vddc 0 vcmc refc 0 vcmpre
CWPC pokc 0 50f
CWVC vokc 0 50f
XDPC vddc dvdc 0 pokc pokdc lsdn
XDVC vddc dvdc 0 vokc vokdc lsdn
XBPC pokdc 0 0 dvdc dvdc pokbc sky130_fd_sc_hd__buf_2
XBVC vokdc 0 0 dvdc dvdc vokbc sky130_fd_sc_hd__buf_2

* ---------------- case Z: the pin's impedance for the precharge loop ----------------
VSZ vddz 0 {vdd}
XVZ vddz 0 vcmz vhz vcm
CVZ vcmz cvez 1u
RVZ cvez 0 0.03
IZ 0 vcmz DC 0 AC 1

* Gear: with the trapezoidal rule the pin's 1 uF and its 30 mOhm (a 30 ns time constant under 2 us
* steps) rang from step to step, and the ringing once flipped a latch of an earlier design (scratch).
* KLU's pivot threshold at 1e-3: at the header's 1e-2 the run crawled at ss_cold (over 15
* CPU-minutes; each case alone took seconds). No device bypass: with it the operating point came
* out false at ss_hot and the DVDD and window cases missed edges at ss_cold (scratch runs).
.option method=gear pivrel=1e-3

.save v(vdda) v(vbga) v(vcma) v(pokda) v(vokda) i(VIPA) i(VIVA) i(VIDA)
+ v(vbgb) v(pokdb) v(vokdb) v(dvdb) v(xpb.d) v(pokb) v(vokb) v(vcmb) v(xpb.wlo) v(xpb.whi) i(VIPB)
+ v(vddc) v(xpc.u) v(pokdc) v(sb) v(vcmz)

.control
set wr_singlescale
set wr_vecnames
* ---- operating point: pgood's own supply currents at A, settled, BREN high (plot op1) ----
op
let ivdd = i(VIVA)
let idvdd = i(VIDA)
let vcmop = v(vcma) - v(vdda)/2
let vbgop = v(vbga)
* ---- small signal (plot ac1): A's supply-to-VCM transfer; B's precharge transconductance and the
* pin's impedance (case Z) ----
ac dec 20 100 10meg
let atten = abs(v(vdda))/abs(v(vcma))
meas ac vcm_atten FIND atten AT=20k
let gmf = i(VIPB)/v(vcmb)
let loopt = gmf*v(vcmz)
let loopm = abs(loopt)
let looph = 180/pi*cph(loopt)
meas ac fcl WHEN loopm=1
meas ac phl FIND looph AT=fcl
let gm0 = real(gmf[0])
* ---- the transient (plot tran1) ----
tran 0.2u 3.2m 0 2u
let npts = length(time)
let tb = time[1,npts-1]
let hd = v(dvdb)[0]/2
let vh = v(sb)[0]/2
let ok = 1
* ---- A ----
meas tran tpoka WHEN v(pokda)=$&hd RISE=1
meas tran tvoka WHEN v(vokda)=$&hd RISE=1
let vbgfa = v(vbga)[npts - 1]
let outa = (abs(v(vbga) - vbgfa) gt 0.01*vbgfa)*(time lt 2.9m)
let tbga = vecmax(outa*time)
let vcm_settle_ms = 1e3*(tvoka - 30e-6)
meas tran vcmvok FIND v(vcma) AT=tvoka
meas tran vddvok FIND v(vdda) AT=tvoka
let vcm_at_vok_mv = 1e3*(vcmvok - vddvok/2)
let pre_peak_ma = 1e3*vecmax(abs(i(VIPA)))
let rip = time ge 3.05m
let pre_ripple_ua = 1e6*vecmax(abs(i(VIPA))*rip)
let fa = (time lt tbga) + (time lt 10u)
let falsea = vecmax(max(v(pokda), v(vokda))*(fa gt 0))
let sa = v(pokda) gt hd
let ea = floor(0.5 + (npts-1)*mean(abs(sa[1,npts-1] - sa[0,npts-2])))
let sva = v(vokda) gt hd
let eva = floor(0.5 + (npts-1)*mean(abs(sva[1,npts-1] - sva[0,npts-2])*(tb lt 3.05m)))
* ---- B: the bandgap's start ----
meas tran tpokb WHEN v(pokdb)=$&hd RISE=1
let vbgfb = v(vbgb)[npts - 1]
let outb = (abs(v(vbgb) - vbgfb) gt 0.01*vbgfb)*(time lt 0.1m)
let tbgb = vecmax(outb*time)
let falseb = vecmax(max(v(pokdb), v(vokdb))*(time lt tbgb))
* VBG's largest excursion after its start (the comparators' kick when DVDD goes and comes)
let vbg_kick_mv = 1e3*vecmax(abs(v(vbgb) - vbgfb)*(time gt 0.1m))
let sb = v(pokdb) gt hd
let eb = floor(0.5 + (npts-1)*mean(abs(sb[1,npts-1] - sb[0,npts-2])*(tb lt 0.1m)))
let pok_after_vbg_us = 1e6*min(tpoka - tbga, tpokb - tbgb)
let pok_false_v = max(falsea, falseb)
* ---- B: DVDD ----
let dabs = (time gt 0.11m)*(time lt 0.2m)
let dvdd_absent_v = vecmax(max(v(pokb), v(vokb))*dabs)
meas tran tdr WHEN v(xpb.d)=$&vh RISE=LAST
meas tran dvdd_rise_v FIND v(dvdb) AT=tdr
meas tran tdf WHEN v(xpb.d)=$&vh FALL=LAST
meas tran dvdd_fall_v FIND v(dvdb) AT=tdf
let sd = v(xpb.d) gt vh
let ed = floor(0.5 + (npts-1)*mean(abs(sd[1,npts-1] - sd[0,npts-2])*(tb gt 0.21m)))
* ---- B: window ----
meas tran tlof WHEN v(xpb.wlo)=$&vh FALL=LAST
meas tran tlor WHEN v(xpb.wlo)=$&vh RISE=LAST
meas tran thif WHEN v(xpb.whi)=$&vh FALL=LAST
meas tran thir WHEN v(xpb.whi)=$&vh RISE=LAST
meas tran vlof FIND v(vcmb) AT=tlof
meas tran vlor FIND v(vcmb) AT=tlor
meas tran vhif FIND v(vcmb) AT=thif
meas tran vhir FIND v(vcmb) AT=thir
let win_lo_out_mv = 1e3*(vlof - vh)
let win_lo_in_mv = 1e3*(vlor - vh)
let win_hi_out_mv = 1e3*(vhif - vh)
let win_hi_in_mv = 1e3*(vhir - vh)
let window_mv = max(abs(win_lo_out_mv), abs(win_hi_out_mv))
let window_in_mv = min(abs(win_lo_in_mv), abs(win_hi_in_mv))
let pre_run_ua = 1e6*vecmax(abs(i(VIPB)))
let wb = tb gt 1.3m
let swl = v(xpb.wlo) gt vh
let ewl = floor(0.5 + (npts-1)*mean(abs(swl[1,npts-1] - swl[0,npts-2])*wb))
let swh = v(xpb.whi) gt vh
let ewh = floor(0.5 + (npts-1)*mean(abs(swh[1,npts-1] - swh[0,npts-2])*wb))
* ---- C ----
meas tran tpokc WHEN v(pokdc)=$&hd RISE=1
meas tran pok_rise_slow_v FIND v(vddc) AT=tpokc
meas tran tuf WHEN v(xpc.u)=$&vh FALL=LAST
meas tran uvlo_fall_v FIND v(vddc) AT=tuf
meas tran tur WHEN v(xpc.u)=$&vh RISE=LAST
meas tran uvlo_rise_v FIND v(vddc) AT=tur
meas tran tpf WHEN v(pokdc)=$&hd FALL=LAST
meas tran pok_fall_v FIND v(vddc) AT=tpf
let uvlo_hyst_mv = 1e3*(uvlo_rise_v - uvlo_fall_v)
let late = tb gt 0.65m
let suc = v(xpc.u) gt vh
let euc = floor(0.5 + (npts-1)*mean(abs(suc[1,npts-1] - suc[0,npts-2])*late))
let sc = v(pokdc) gt hd
let ec1 = floor(0.5 + (npts-1)*mean(abs(sc[1,npts-1] - sc[0,npts-2])*(tb lt 0.65m)))
let ec2 = floor(0.5 + (npts-1)*mean(abs(sc[1,npts-1] - sc[0,npts-2])*late))
let chatter = abs(ea-1) + abs(eva-1) + abs(eb-1) + abs(ed-3) + abs(ewl-2) + abs(ewh-2) + abs(euc-2) + abs(ec1-1) + abs(ec2-2)
* the records for the datasheet's plot (scripts/plots.py pgood)
wrdata pgood_a.dat v(vdda) v(vbga) v(vcma) v(pokda) v(vokda) i(VIPA)
wrdata pgood_c.dat v(vddc) v(xpc.u) v(pokdc)
* ---- checks: a figure that rests on a missing edge is not printed ----
if tpoka le 0
  echo "pgood bench: case A's POK never rose"
  let ok = 0
end
if tvoka le 0
  echo "pgood bench: case A's VOK never rose"
  let ok = 0
end
if tvoka gt 3.0e-3
  echo "pgood bench: case A's VOK rose after the bench's BREN: the precharge was cut short"
  let ok = 0
end
if tpokb le 0
  echo "pgood bench: case B's POK never rose"
  let ok = 0
end
if tpokc le 0
  echo "pgood bench: case C's POK never rose"
  let ok = 0
end
if abs(ec2 - 2) gt 0.5
  echo "pgood bench: case C's POK did not fall and rise once each"
  let ok = 0
end
if abs(ed - 3) gt 0.5
  echo "pgood bench: case B's DVDD comparator did not switch three times"
  let ok = 0
end
if abs(ewl - 2) + abs(ewh - 2) gt 0.5
  echo "pgood bench: case B's window comparators did not leave and enter once each"
  let ok = 0
end
if (op1.vbgop lt 1.1) or (op1.vbgop gt 1.4) or (op1.ivdd lt 1e-6) or (op1.ivdd gt 100e-6)
  echo "pgood bench: case A's operating point is not the settled state (VBG or pgood's current)"
  let ok = 0
end
if ac1.fcl le 0
  echo "pgood bench: the precharge loop's gain never crossed 1"
  let ok = 0
end
if ac1.gm0 le 0
  echo "pgood bench: the precharge's transconductance has the wrong sign"
  let ok = 0
end
if ok gt 0.5
  let pgood_ua = 1e6*op1.ivdd
  let pgood_dvdd_ua = 1e6*op1.idvdd
  let vcm_op_mv = 1e3*op1.vcmop
  let vcm_atten = ac1.vcm_atten
  let pre_fc_khz = 1e-3*ac1.fcl
  let pre_pm_deg = 180 + ac1.phl
  let pre_gm_ms = 1e3*ac1.gm0
  print uvlo_rise_v uvlo_fall_v uvlo_hyst_mv pok_fall_v pok_rise_slow_v dvdd_rise_v dvdd_fall_v
  print window_mv window_in_mv win_lo_out_mv win_lo_in_mv win_hi_in_mv win_hi_out_mv
  print vcm_settle_ms vcm_at_vok_mv pre_peak_ma pre_ripple_ua pre_run_ua vcm_atten vcm_op_mv
  print pre_fc_khz pre_pm_deg pre_gm_ms
  print pok_after_vbg_us pok_false_v dvdd_absent_v vbg_kick_mv chatter pgood_ua pgood_dvdd_ua
  print ea eva eb ed ewl ewh euc ec1 ec2
end
rusage totiter traniter tranpoints
.endc
.end
