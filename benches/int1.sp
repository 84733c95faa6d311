int1 bench: int1's two-stage OTA in int1's own network, as drawn: its loops and its loaded gain
* Run by benches/int1.py (a command bench), which writes int1_brk: the int1 that signoff gives (its merged
* extraction; with --schematic, the schematic flattened), with the gates of the OTA's input pair moved off
* the summing nodes sa/sb onto ga/gb, and the gate of the CMFB pair's sense device off the CM-sense node
* xota_sns onto gs (scripts/loopcut.py; the flat netlist keeps the schematic's net names, x1/n as x1_n).
* The cut nets and the moved gates are int1_brk's last six ports: sa sb xota_sns ga gb gs. The differential
* loop breaks between the summing nodes and the OTA's input gates, the CM loop between the CM-sense node and
* the CMFB pair's gate. Each break is an inductor (1 MH: closed at DC, open at AC) and a capacitor (1 F) from
* the gate to an AC source; the return node keeps a copy of the gate capacitance it lost (cgg of the input
* pair and of the sense device at the schematic's operating point). A break that is not being measured is
* closed by alter. Every wiring capacitance of a cut net stays on it (the return side).
* Return ratio T = -v(return)/v(gate); PM = 180 + phase(T) where |T| falls through 1 (the last fall).
* Operating point: RUN and BREN high, RST low, trim code 128; inputs and bridge outputs at VDD/2; VCM from
* VDD/2 through 100 k with 1 uF (the vcm block and the bench bypass); IB and IBD 10 uA each; each output
* loaded like int2's input: R3 (four of int2's 50 k poly units in series, so at the corner's poly) to
* VH = VDD/2, int2's virtual ground, and 1 pF (signcmp, wiring).
* DC path of the bench (a fixture, not part of the IP): C1/C2 leave the differential loop open at DC and
* the OTA has ~80 dB, so uV of imbalance would rail the outputs. A servo that acts at DC holds OUTP-OUTN at
* VTGT: the bridge outputs FBP/FBN move by -+0.5 x (OUTP-OUTN-VTGT) through 100 k and are AC ground through
* 1 F, so through Rfb1/Rfb2 the summing nodes get the DC current that the outputs need (up to 7.5 uA a side
* into int2's R3 at +-1.5 V). It is linear: the first cut's servo (an integrator, 1 uS into 1 F, moving
* INP-INN through a tanh limit) saturated the tanh at Newton's first guesses, and the operating point then
* failed in gmin and source stepping and ended in a transient op with the servo's 1 F unsettled (on the
* merged extraction with Sparse, and on the schematic's swing run); with 1 MH in place of the 100 k the CM
* loop's AC solution came out as noise above 30 kHz with Sparse (design notes, Session 4). Inputs at VDD/2.
* Figures: pm_deg, ugf_mhz (differential loop), cmfb_pm_deg, cmfb_ugf_mhz, ota_gain_db (the OTA's gain
* OUTP-OUTN over its gate difference at 10 Hz in this network, int2's R3/R4 as load, outputs at CMREF),
* ota_gain_swing_db (the same with the servo holding OUTP-OUTN at 3 V: +-1.5 V a side), cell_iq_ua (the
* cell's VDD current with IB and IBD). The output common-mode ripple is int1_cell's (signoff/int1.toml).
* Each figure is printed only after a check on the operating point of its analysis (solved by an op just
* before it: the breaks' L and C leave the DC circuit as it is; the check is kept as a variable, since
* the op's vectors are gone once the AC plot is current) and on its measure; otherwise the deck
* prints a line starting "int1 bench error" and not the figure, so the row fails.
* Sparse, not the KLU of signoff's options: with the first cut's servo KLU (pivrel 1e-2) put a false resonance
* near 100 MHz into T on the schematic (PM 86.0 and CMFB PM 113.4 deg against Sparse's 85.9 and 117.7); with
* this servo both agree to 5 digits on the schematic and on the extraction, and Sparse stays the reference
.option sparse
Vdd vdd 0 {vdd}
* the cell's supply through an ammeter (IB and IBD come from it too)
Vam vdd vdda 0
Iib vdda ib 10u
Iibd vdda ibd 10u
Vvcm vcms 0 {vdd/2}
Rvcm vcms vcm 100k
Cvcm vcm 0 1u
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
* ---- bench servo: FBP and FBN, the bridge outputs, sit at VH -+ 0.5 x (OP - ON - VTGT) through 100 k, and
* at AC ground through 1 F (a pole at 1.6 uHz). Through Rfb the summing nodes get a DC current that holds
* OP - ON at VTGT: FBP - FBN reaches their difference x 0.2 (R1/(R1 + Rfb)), x 0.7 for the 100 k, so the loop
* gain is about 0.14 x 1e4 = 1400 at DC and OP - ON errs by about 1/1400 of VTGT. At 1 Hz its share of T is
* about 2 % of T and falls as 1/f (nothing near the crossovers, MHz); it does not enter the OTA's gain
* v(out)/v(gate) ----
Vtgt tgt 0 0
Bfbp fbpe 0 V = v(vh) + 0.5*(v(op)-v(on)-v(tgt))
Bfbn fbne 0 V = v(vh) - 0.5*(v(op)-v(on)-v(tgt))
Rfbp fbpe fbp 100k
Rfbn fbne fbn 100k
Cfbp fbp 0 1
Cfbn fbn 0 1
Vrun run 0 {vdd}
Vbren bren 0 {vdd}
Vrst rst 0 0
Vb7 b7 0 {vdd}
Vb0 b0 0 0
XBRK vdda 0 ib ibd inp inn vcm fbp fbn run bren rst b0 b0 b0 b0 b0 b0 b0 b7 op on sa sb sr ga gb gs int1_brk
* loads of the outputs: int2's R3 and R4 (4 x 50 k units of res_high_po 2.85 um) to VH, and 1 pF each
Vvh vh 0 {vdd/2}
XRL1a op l1m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL1b l1m1 l1m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL1c l1m2 l1m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL1d l1m3 vh 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL2a on l2m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL2b l2m1 l2m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL2c l2m2 l2m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRL2d l2m3 vh 0 sky130_fd_pr__res_high_po_2p85 l=437.7
Cl1 op 0 1p
Cl2 on 0 1p
* differential break at the OTA's input gates
Lba sa ga 1e6
Lbb sb gb 1e6
Cba ga ia 1
Cbb gb ib_ 1
Via ia 0 dc 0 ac 0.5
Vib ib_ 0 dc 0 ac -0.5
* copies of the input-gate capacitance the summing nodes lose (cgg of XM2/XM3 at the operating point)
Cra sa 0 185f
Crb sb 0 185f
* CM break at the CMFB sense gate (cgg of XM12)
Lbs sr gs 1e6
Cbs gs is 1
Vis is 0 dc 0 ac 1
Crs sr 0 72f
.control
* ---- operating point: the cell's current, and a check that the servo held the outputs at CMREF ----
op
let vdc = v(vdd)
set vddv = $&vdc
let iq_ua = i(vam)*1e6
let ok_op = abs(v(op)-v(on)) lt 0.01 and abs((v(op)+v(on))/2 - vdc/2) lt 0.05 and iq_ua gt 50 and iq_ua lt 1000
print v(op) v(on) v(sa)-v(sb) v(fbp)-v(fbn) v(sr) iq_ua
if ok_op
  echo "cell_iq_ua = $&iq_ua"
else
  echo "int1 bench error: operating point (outputs not at CMREF, or current out of range)"
end
* ---- differential loop (CM break closed) ----
alter lbs = 1e-12
alter cbs = 1e-18
op
let ok_dc = abs(v(op)-v(on)) lt 0.01 and abs((v(op)+v(on))/2 - $vddv/2) lt 0.05
set ok_ac = $&ok_dc
ac dec 40 1 1g
let t = -(v(sa)-v(sb))/(v(ga)-v(gb))
let tdb = db(t)
let tph = 180/pi*cph(t)
let adm = (v(op)-v(on))/(v(ga)-v(gb))
let admdb = db(adm)
* the curves for the datasheet's plot (scripts/plots.py loop), in this run's folder
set wr_singlescale
set wr_vecnames
wrdata int1_loop.dat tdb tph admdb
let m_ugf = -1
meas ac m_ugf when tdb=0 fall=last
let m_phu = 999
meas ac m_phu find tph when tdb=0 fall=last
let m_gain = -999
meas ac m_gain find admdb at=10
let pm = 180 + m_phu
let ugfm = m_ugf/1e6
if $ok_ac and m_ugf gt 0 and m_phu lt 999
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
else
  echo "int1 bench error: differential loop (operating point or crossing of |T| = 1 not found)"
end
if $ok_ac and m_gain gt -999
  echo "ota_gain_db = $&m_gain"
else
  echo "int1 bench error: loaded gain at the operating point"
end
* ---- CM loop (differential break closed) ----
alter lbs = 1e6
alter cbs = 1
alter lba = 1e-12
alter lbb = 1e-12
alter cba = 1e-18
alter cbb = 1e-18
op
let ok_dc = abs(v(op)-v(on)) lt 0.01 and abs((v(op)+v(on))/2 - $vddv/2) lt 0.05
set ok_ac = $&ok_dc
ac dec 40 1 1g
let tc = -v(sr)/v(gs)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
wrdata int1_cmloop.dat tcdb tcph
let m_ugfc = -1
meas ac m_ugfc when tcdb=0 fall=last
let m_phuc = 999
meas ac m_phuc find tcph when tcdb=0 fall=last
let pmc = 180 + m_phuc
let ugfcm = m_ugfc/1e6
if $ok_ac and m_ugfc gt 0 and m_phuc lt 999
  echo "cmfb_pm_deg = $&pmc"
  echo "cmfb_ugf_mhz = $&ugfcm"
else
  echo "int1 bench error: CM loop (operating point or crossing of |T| = 1 not found)"
end
* ---- loaded gain with the outputs at +-1.5 V a side (differential break open, CM break closed) ----
alter lba = 1e6
alter lbb = 1e6
alter cba = 1
alter cbb = 1
alter lbs = 1e-12
alter cbs = 1e-18
alter vtgt dc = 3
op
let vsw = v(op) - v(on)
let vswcm = (v(op)+v(on))/2
echo "outputs of the swing run: differential $&vsw V, common mode $&vswcm V"
let ok_dc = abs(vsw - 3) lt 0.01 and abs(vswcm - $vddv/2) lt 0.05
set ok_sw = $&ok_dc
ac lin 1 10 10
let gsw = db((v(op)-v(on))/(v(ga)-v(gb)))
let gsw0 = gsw
if $ok_sw
  echo "ota_gain_swing_db = $&gsw0"
else
  echo "int1 bench error: the swing run's outputs are not at +-1.5 V a side"
end
.endc
.end
