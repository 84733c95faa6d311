int1 bench: int1's two-stage OTA in int1's own network: its loops, its loaded gain and the CM ripple
* int1 is instantiated as its two halves, int1_net (switches, R, C, trim DAC) and the OTA's ota2s_core +
* ota2s_cms (the same subcircuits that the cell int1 joins), so that the loops can be broken at
* high-impedance gates: the differential loop between the summing nodes SA/SB and the OTA's input
* gates, the CM loop between the CM-sense node and the CMFB pair's gate. Each break is an inductor
* (1 MH: closed at DC, open at AC) and a capacitor (1 F) from the gate to an AC source; the return node
* keeps a copy of the gate capacitance it lost. A break that is not being measured is closed by alter.
* Return ratio T = -v(return)/v(gate); PM = 180 + phase(T) where |T| falls through 1 (the last fall).
* Operating point: RUN and BREN high, RST low, trim code 128; inputs and bridge outputs at VDD/2; VCM from
* VDD/2 through 100 k with 1 uF (the vcm block and the bench bypass); IB and IBD 10 uA each; each output
* loaded like int2's input: R3 (four of int2's 50 k poly units in series, so at the corner's poly) to
* VH = VDD/2, int2's virtual ground, and 1 pF (signcmp, wiring).
* DC path of the bench (a fixture, not part of the IP): C1/C2 leave the differential loop open at DC and
* the OTA has ~80 dB, so uV of imbalance would rail the outputs. A slow servo holds OUTP-OUTN at VTGT:
* an integrator (1 uS into 1 F) moves INP-INN by at most +-10 mV (tanh-limited, so that the operating
* point cannot be found at absurd input voltages), which reaches the summing nodes through R1/R2 as a
* DC current of at most +-0.2 uA. Its share of T is about 1 % of T at 1 Hz and falls as 1/f^2: nothing near
* the crossovers (MHz), and it does not enter the OTA's gain v(out)/v(gate).
* Figures: pm_deg, ugf_mhz (differential loop), cmfb_pm_deg, cmfb_ugf_mhz, ota_gain_db (the OTA's gain
* OUTP-OUTN over its gate difference at 10 Hz in this network, int2's R3/R4 as load, outputs at CMREF),
* ota_gain_swing_db (the same with the servo holding OUTP-OUTN at 3 V: +-1.5 V a side), ota_iq_ua (the
* OTA's VDD current with IB), cm_ripple_mv (peak-to-peak output CM of the cell with a 0/VDD 250 kHz
* square on FBP and FBN together), cm_offset_mv (mean output CM minus VDD/2 in that run).
* Each figure is printed only after a check on the analysis it comes from (the operating point that the
* AC run itself solved, read from the output devices; a measure that found its crossing); otherwise the
* deck prints a line starting "int1 bench error" and not the figure, so the row fails.
Vdd vdd 0 {vdd}
* the OTA's supply through an ammeter (its current alone)
Vota vdd vdda 0
Iib vdda ib 10u
Iibd vdd ibd 10u
Vvcm vcms 0 {vdd/2}
Rvcm vcms vcm 100k
Cvcm vcm 0 1u
Vin vins 0 {vdd/2}
* ---- servo of the loop-break copy: d v(sv)/dt = 1 uS x (VTGT - (OP - ON)) / 1 F ----
Vtgt tgt 0 0
Gsv sv 0 op on 1u
Gsvt 0 sv tgt 0 1u
Csv sv 0 1
Rsv sv 0 1e12
Binp inp vins V = 0.01*tanh(v(sv)/0.02)
Binn inn vins V = -0.01*tanh(v(sv)/0.02)
* bridge outputs of the loop-break copy: DC at VDD/2
Vfbp fbp 0 {vdd/2}
Vfbn fbn 0 {vdd/2}
Vrun run 0 {vdd}
Vbren bren 0 {vdd}
Vrst rst 0 0
Vb7 b7 0 {vdd}
Vb0 b0 0 0
XNET vdd 0 ibd inp inn vcm fbp fbn run bren rst b0 b0 b0 b0 b0 b0 b0 b7 op on sa sb int1_net
XCORE vdda 0 ib ga gb op on vcm gs ota2s_core
XSNS 0 op on sr ota2s_cms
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
* ---- the cell itself, closed loops, for the ripple transient; its own servo and bridge square ----
XDUT vdd 0 ibt ibdt inpt innt vcm fbpt fbnt run bren rst b0 b0 b0 b0 b0 b0 b0 b7 opt ont int1
Iibt vdd ibt 10u
Iibdt vdd ibdt 10u
Gst st 0 opt ont 1u
Cst st 0 1
Rst st 0 1e12
Binpt inpt vins V = 0.01*tanh(v(st)/0.02)
Binnt innt vins V = -0.01*tanh(v(st)/0.02)
Vfbpt fbpst 0 PULSE(0 {vdd} 100n 10n 10n 1.99u 4u)
Vfbnt fbnst 0 PULSE(0 {vdd} 100n 10n 10n 1.99u 4u)
Rfbpt fbpst fbpt 1
Rfbnt fbnst fbnt 1
XRT1a opt t1m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT1b t1m1 t1m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT1c t1m2 t1m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT1d t1m3 vh 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT2a ont t2m1 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT2b t2m1 t2m2 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT2c t2m2 t2m3 0 sky130_fd_pr__res_high_po_2p85 l=437.7
XRT2d t2m3 vh 0 sky130_fd_pr__res_high_po_2p85 l=437.7
Cl1t opt 0 1p
Cl2t ont 0 1p
.control
* ---- operating point: the OTA's current, and a check that the servo held the outputs at CMREF ----
op
let vdc = v(vdd)
set vddv = $&vdc
let iq_ua = i(vota)*1e6
let ok_op = abs(v(op)-v(on)) lt 0.01 and abs((v(op)+v(on))/2 - vdc/2) lt 0.05 and iq_ua gt 50 and iq_ua lt 1000
print v(op) v(on) v(sa)-v(sb) v(sv) v(xcore.x) v(xcore.vcp) v(xcore.tail) v(opt) v(ont)
if ok_op
  echo "ota_iq_ua = $&iq_ua"
else
  echo "int1 bench error: operating point (outputs not at CMREF, or current out of range)"
end
* ---- differential loop (CM break closed) ----
alter lbs = 1e-12
alter cbs = 1e-18
ac dec 40 1 1g
* the operating point that this AC run solved, read from the output devices (their VSS is ground)
let vo6 = @m.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vo7 = @m.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds]
let ok_ac = abs(vo6-vo7) lt 0.01 and abs((vo6+vo7)/2 - $vddv/2) lt 0.05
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
if ok_ac and m_ugf gt 0 and m_phu lt 999
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
else
  echo "int1 bench error: differential loop (operating point or crossing of |T| = 1 not found)"
end
if ok_ac and m_gain gt -999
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
ac dec 40 1 1g
let vo6 = @m.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vo7 = @m.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds]
let ok_ac = abs(vo6-vo7) lt 0.01 and abs((vo6+vo7)/2 - $vddv/2) lt 0.05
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
if ok_ac and m_ugfc gt 0 and m_phuc lt 999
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
ac lin 1 10 10
let vo6 = @m.xcore.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vo7 = @m.xcore.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vsw = vo6 - vo7
let vswcm = (vo6+vo7)/2
echo "outputs of the swing run (from XM6/XM7): differential $&vsw V, common mode $&vswcm V"
let ok_sw = abs(vsw - 3) lt 0.01 and abs(vswcm - $vddv/2) lt 0.05
let gsw = db((v(op)-v(on))/(v(ga)-v(gb)))
let gsw0 = gsw
if ok_sw
  echo "ota_gain_swing_db = $&gsw0"
else
  echo "int1 bench error: the swing run's outputs are not at +-1.5 V a side"
end
* ---- CM ripple on the cell XDUT: 0/VDD 250 kHz square on FBP and FBN together, 10 ns edges ----
* the loop-break copy is switched off for this run (its IB to 0, as with EN low) and its breaks closed:
* with its differential break open (80 dB from gates that only 1 F holds) the transient's time step
* stalled after 20 us at ss_cold; with every break at 1 MH and 1 F it stalled at tt, copy on or off
alter iib dc = 0
alter lba = 1e-12
alter lbb = 1e-12
alter cba = 1e-18
alter cbb = 1e-18
alter lbs = 1e-12
alter cbs = 1e-18
save opt ont
tran 2n 32u 0 5n
let tend = time[length(time)-1]
let vcmo = (v(opt)+v(ont))/2
let m_cmmax = -1
meas tran m_cmmax max vcmo from=24u to=32u
let m_cmmin = 99
meas tran m_cmmin min vcmo from=24u to=32u
let m_cmavg = -1
meas tran m_cmavg avg vcmo from=24u to=32u
let rip = (m_cmmax-m_cmmin)*1e3
let cmoff = (m_cmavg - $vddv/2)*1e3
if tend gt 31.99e-6 and m_cmmax gt 0 and m_cmmin lt 99 and m_cmavg gt 0
  echo "cm_ripple_mv = $&rip"
  echo "cm_offset_mv = $&cmoff"
else
  echo "int1 bench error: ripple transient did not reach 32 us or its measures failed"
end
.endc
.end
