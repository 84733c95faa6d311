trimref bench: the trim DAC's unit current from the bandgap, its loop, and the trim step over temperature and supply
* The chain as in the top cell: bias (EN high) -> IB7 -> trimref <- bgr's VBG; trimref's IOUT -> the
* trim DAC's IB (int1's IBD). The DAC's outputs are held at VDD/2 (int1's summing nodes, at VCM), its
* bits all low (code 0) or all high (code 255) from a bench source at the 5 V logic level, HALF low.
* The trim step at int1's output is ILSB x Rfb, ILSB = (I(IOP) - I(ION) at 255 less at 0)/255, and
* Rfb is a copy of int1's Rfb (four res_high_po_2p85 units, l = 437.7 um) with 0.1 V across it, read
* at the same temperature and supply: so the step is what the loop would hold per code, in mV.
* The DUT XT is trimref as the top cell has it. The loop gain is taken on a second instance, XTL,
* trimref's core with its loop closed through VINJ (0 V at DC) and biased from the bias block's IB6:
* VINJ carries the AC signal between RREF's top (VRL) and the amplifier's feedback gate (FBL), where
* the loop sees a gate, so T = -v(vrl)/v(fbl) exactly. XTL's output ends in an nfet diode.
* Figures:
*   tref_iout_ua          IOUT at the corner (into the DAC's IB diode)
*   tref_vr_err_mv        VR - VBG: the amplifier's offset and finite gain
*   tref_idd_ua           trimref's supply current (its own VDD pin), IOUT included
*   tref_off_na           IOUT with EN low (bias off), at the corner
*   trim_step_mv          ILSB x Rfb at the corner's temperature and supply
*   trim_span_mv          the span at int1's output, 255 x trim_step_mv (+-100 mV designed)
*   trim_step_temp_pct    the step's worst distance from its 27 C value over -40..125 C (5 C steps and
*                         27 C itself) at the corner's supply, in % of the 27 C value
*   trim_step_supply_pct  the step's worst distance from its value at 5.0 V over VDD 4.5..5.5 V (0.1 V
*                         steps) at the corner's temperature, in % of the 5.0 V value
*   tref_gain_db, tref_ugf_khz, tref_pm_deg   the loop gain at 1 Hz, its unity-gain frequency and
*                         phase margin
*   tref_psr_pct          IOUT's change for 100 mV of 20 kHz ripple on VDD, in % of IOUT
*   tref_start_us         from EN rising (bias off, bandgap running) until IOUT stays within 1 % of
*                         its operating point
* A sweep without its points, or a loop with no unity-gain crossing, prints no figure and a line
* "trimref bench error" that says why.

* ---- supply, EN and the references ----
VDD vdd 0 {vdd}
* trimref's own supply pin, for its current
VMT vdd vddt 0
* EN at the 5 V logic level (as from lsup) through 100 ohm: high for the DC sweeps (DC value 1),
* rising at 2 us in the transient; ENC = 0 turns the bias off
VENC enc 0 DC 1 PWL(0 0 2u 0 2.005u 1)
BEN en0 0 V = v(vdd)*v(enc)
REN en0 en 100
XB vdd 0 en ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
* the bias outputs that feed other blocks end in nfet diodes as in those blocks (W/L = 4/2)
XL1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG vdd 0 vbg rdy bgr
* ---- DUT and its load, with the top cell's wire loads ----
XT vddt 0 ib7 vbg ibd trimref
CWIB7 ib7 0 30f
CWIBT ibd 0 30f
CWVBG vbg 0 60f
VM ibd ibdx 0
XD vdd 0 ibdx bits bits bits bits bits bits bits bits 0 iop ion trimdac
* the code: bits at VDD x CODE1 (0: code 0, 1: code 255)
VCODE code1 0 0
BBITS bits 0 V = v(vdd)*v(code1)
* the summing nodes at VDD/2; i(VIOP) is the current that the DAC delivers into SA
VIOP iop iopx 0
EIOP iopx 0 vdd 0 0.5
VION ion ionx 0
EION ionx 0 vdd 0 0.5
* Rfb's copy: 0.1 V across, from VDD/2 + 0.1 V to VDD/2
ERF rfb 0 vdd 0 0.5
VRF rfa rfb 0.1
XRF1 rfa rf1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRF2 rf1 rf2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRF3 rf2 rf3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRF4 rf3 rfb2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
VRFB rfb2 rfb 0
* ---- the loop-gain copy ----
XTL vdd 0 ib6 vbg fbl vrl ibl trimref_core
VINJ fbl vrl DC 0 AC 1
XLL ibl ibl 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* Each figure is printed as soon as its analysis has been checked (the vectors of one analysis are
* gone once the next one's plot is current).
* ---- operating point at the corner, code 0, then code 255 ----
op
let iout0 = i(vm)
let vrerr = v(xt.vr) - v(vbg)
let idd0 = i(vmt)
let id0 = i(viop) - i(vion)
let rf0 = 0.1/i(vrfb)
* scalars carried to later analyses as variables (a vector belongs to its analysis's plot)
set iref = $&iout0
set id0 = $&id0
set rf0 = $&rf0
let tref_iout_ua = 1e6*iout0
let tref_vr_err_mv = 1e3*vrerr
let tref_idd_ua = 1e6*idd0
print tref_iout_ua tref_vr_err_mv tref_idd_ua
alter vcode dc = 1
op
let step0 = (i(viop) - i(vion) - $id0)/255*$rf0
let trim_step_mv = 1e3*step0
let trim_span_mv = 255*trim_step_mv
print trim_step_mv trim_span_mv
* ---- temperature: code 0 and 255 at each of -40..125 C in 5 C steps (inner sweep: the code), and
* at 27 C alone; the step at each temperature against the step at 27 C ----
dc vcode 0 1 1 temp 27 27 1
let idf = i(viop) - i(vion)
let step27 = (idf[1] - idf[0])/255*0.1/i(vrfb)[0]
let n27 = length(idf)
set step27 = $&step27
set n27 = $&n27
dc vcode 0 1 1 temp -40 125 5
let idf = i(viop) - i(vion)
let irf = i(vrfb)
let n = length(idf)
let vb = v(vbg)
if n = 68 and $n27 = 2
  let k = 0
  let dev = 0
  let stv = vector(34)
  let vbv = vector(34)
  while k lt 34
    let st = (idf[2*k + 1] - idf[2*k])/255*0.1/irf[2*k]
    let dev = max(dev, abs(st/$step27 - 1))
    let stv[k] = 1e3*st
    let vbv[k] = vb[2*k]
    let k = k + 1
  end
  let trim_step_temp_pct = 100*dev
  print trim_step_temp_pct
  * the record for the datasheet's plot (scripts/plots.py trimref): the step (mV), its distance from
  * the 27 C value (%) and VBG against temperature
  set dcp = $curplot
  setplot new
  let temp_c = -40 + 5*vector(34)
  let step_mv = {$dcp}.stv
  let step_pct = 100*(step_mv/(1e3*$step27) - 1)
  let vbg_v = {$dcp}.vbv
  setscale temp_c
  set wr_singlescale
  set wr_vecnames
  wrdata trimref_temp.dat step_mv step_pct vbg_v
else
  echo "trimref bench error: a temperature sweep does not have its points (68 and 2)"
end
* ---- supply: code 0 and 255 at each of VDD 4.5..5.5 V in 0.1 V steps, at the corner's
* temperature; 5.0 V is the 6th point ----
dc vcode 0 1 1 vdd 4.5 5.5 0.1
let idf = i(viop) - i(vion)
let irf = i(vrfb)
let n = length(idf)
if n = 22
  let s5 = (idf[11] - idf[10])/255*0.1/irf[10]
  let k = 0
  let dev = 0
  while k lt 11
    let st = (idf[2*k + 1] - idf[2*k])/255*0.1/irf[2*k]
    let dev = max(dev, abs(st/s5 - 1))
    let k = k + 1
  end
  let trim_step_supply_pct = 100*dev
  print trim_step_supply_pct
else
  echo "trimref bench error: the supply sweep does not have its 22 points"
end
* ---- off: EN low, the bias off ----
alter vcode dc = 0
alter venc dc = 0
op
let tref_off_na = 1e9*i(vm)
print tref_off_na
alter venc dc = 1
* ---- loop gain: Vinj's AC between VR and FB ----
ac dec 40 1 1g
let t = -v(vrl)/v(fbl)
let tdb = db(t)
let tph = 180/pi*cph(t)
set wr_singlescale
set wr_vecnames
wrdata trimref_loop.dat tdb tph
let m_ugf = -1
meas ac m_ugf when tdb=0 fall=last
let m_phu = 999
meas ac m_phu find tph when tdb=0 fall=last
let m_gain = -999
meas ac m_gain find tdb at=1
if m_ugf gt 0 and m_phu lt 999 and m_gain gt -999
  let tref_pm_deg = 180 + m_phu
  let tref_ugf_khz = m_ugf/1e3
  let tref_gain_db = m_gain
  print tref_gain_db tref_ugf_khz tref_pm_deg
else
  echo "trimref bench error: the loop gain has no unity-gain crossing"
end
* ---- supply ripple at 20 kHz: VDD's AC 1 V, Vinj's 0 ----
alter vinj acmag = 0
alter vdd acmag = 1
ac lin 1 20k 20k
let tref_psr_pct = 100*0.1*abs(i(vm))/$iref
print tref_psr_pct
* ---- start from EN rising at 2 us (bias off at t = 0, the bandgap running) ----
alter venc dc = 0
tran 10n 40u 0 50n
let npts = length(time)
let outb = abs(i(vm) - $iref) gt 0.01*$iref
wrdata trimref_start.dat i(vm)
if outb[npts - 1] lt 0.5
  let tref_start_us = 1e6*(vecmax(outb*time) - 2.005e-6)
  print tref_start_us
else
  echo "trimref bench error: IOUT is not within 1 % of its operating point 38 us after EN"
end
.endc
.end
