int1 bench: the OTA's differential and common-mode loops in int1's own network, and the CM ripple
* int1 is instantiated as its two halves, int1_net (switches, R, C, trim DAC) and the OTA's
* ota_core + ota_cms (the same subcircuits that the cell int1 joins), so that the loops can be broken at
* high-impedance gates: the differential loop between the summing nodes SA/SB and the OTA's input
* gates, the CM loop between the CM-sense node and the CMFB pair's gate. Each break is an inductor
* (1 MH: closed at DC, open at AC) and a capacitor (1 F) from the gate to an AC source; the return node
* keeps a copy of the gate capacitance it lost. A break that is not being measured is closed by alter.
* Return ratio T = -v(return)/v(gate); PM = 180 + phase(T) where |T| falls through 1.
* Operating point: RUN and BREN high, RST low, trim code 128; inputs and bridge outputs at VDD/2 through
* 100 ohm / 1 ohm; VCM from VDD/2 through 100 k with 1 uF (the vcm block and the bench bypass); IB and
* IBD 10 uA each; outputs loaded like int2's inputs (200 k to VDD/2) and 1 pF (signcmp, wiring).
* The cell int1 itself (XDUT, closed loops, same fixture) carries the CM-ripple transient.
* Figures: pm_deg, ugf_mhz (differential loop), cmfb_pm_deg, cmfb_ugf_mhz, ota_gain_db (OTA gain at
* 10 Hz in this network, int2's 200 k load included), ota_iq_ua (the OTA's VDD current with IB),
* cm_ripple_mv (peak-to-peak output CM with a 0/VDD 250 kHz square on FBP and FBN together).
Vdd vdd 0 {vdd}
* the OTA's supply through an ammeter (its current alone)
Vota vdd vdda 0
Iib vdda ib 10u
Iibd vdd ibd 10u
Vvcm vcms 0 {vdd/2}
Rvcm vcms vcm 100k
Cvcm vcm 0 1u
Vin vins 0 {vdd/2}
Rinp vins inp 100
Rinn vins inn 100
* bridge outputs: DC VDD/2 for the AC runs; the pulse levels are altered for the ripple transient
Vfbp fbps 0 PULSE({vdd/2} {vdd/2} 100n 10n 10n 1.99u 4u)
Vfbn fbns 0 PULSE({vdd/2} {vdd/2} 100n 10n 10n 1.99u 4u)
Rfbp fbps fbp 1
Rfbn fbns fbn 1
Vrun run 0 {vdd}
Vbren bren 0 {vdd}
Vrst rst 0 0
Vb7 b7 0 {vdd}
Vb0 b0 0 0
XNET vdd 0 ibd inp inn vcm fbp fbn run bren rst b0 b0 b0 b0 b0 b0 b0 b7 op on sa sb int1_net
XCORE vdda 0 ib ga gb op on vcm gs ota_core
XSNS 0 op on sr ota_cms
* the cell itself, closed loops, for the ripple transient
XDUT vdd 0 ibt ibdt inp inn vcm fbp fbn run bren rst b0 b0 b0 b0 b0 b0 b0 b7 opt ont int1
Iibt vdd ibt 10u
Iibdt vdd ibdt 10u
Rl1t opt vh 200k
Rl2t ont vh 200k
Cl1t opt 0 1p
Cl2t ont 0 1p
* loads of the outputs: int2's input resistors to its virtual ground at VDD/2, and 1 pF each
Vvh vh 0 {vdd/2}
Rl1 op vh 200k
Rl2 on vh 200k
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
Cra sa 0 107f
Crb sb 0 107f
* CM break at the CMFB sense gate
Lbs sr gs 1e6
Cbs gs is 1
Vis is 0 dc 0 ac 1
Crs sr 0 140f
.control
op
let iq_ua = i(vota)*1e6
print v(op) v(on) v(sa) v(sb) v(xcore.vcmc) v(xcore.tail) v(xcore.fa) v(xcore.pa)
let vdc = v(vdd)
set vddv = $&vdc
echo "ota_iq_ua = $&iq_ua"
* --- differential loop (CM break closed) ---
alter lbs = 1e-12
alter cbs = 1e-18
ac dec 40 1 1g
let t = -(v(sa)-v(sb))/(v(ga)-v(gb))
let tdb = db(t)
let tph = 180/pi*cph(t)
let adm = (v(op)-v(on))/(v(ga)-v(gb))
let admdb = db(adm)
meas ac ugf when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
meas ac again find admdb at=10
let pm = 180 + phu
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
echo "ota_gain_db = $&again"
* --- CM loop (differential break closed) ---
alter lbs = 1e6
alter cbs = 1
alter lba = 1e-12
alter lbb = 1e-12
alter cba = 1e-18
alter cbb = 1e-18
ac dec 40 1 1g
let tc = -v(sr)/v(gs)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugfc when tcdb=0 fall=last
meas ac phuc find tcph when tcdb=0 fall=last
let pmc = 180 + phuc
let ugfcm = ugfc/1e6
echo "cmfb_pm_deg = $&pmc"
echo "cmfb_ugf_mhz = $&ugfcm"
* --- CM ripple on the cell XDUT: 0/VDD 250 kHz square on FBP and FBN together, 10 ns edges ---
alter @vfbp[pulse] = [ 0 $vddv 100n 10n 10n 1.99u 4u ]
alter @vfbn[pulse] = [ 0 $vddv 100n 10n 10n 1.99u 4u ]
save opt ont
tran 2n 32u 0 5n
let vcmo = (v(opt)+v(ont))/2
meas tran cmmax max vcmo from=24u to=32u
meas tran cmmin min vcmo from=24u to=32u
meas tran cmavg avg vcmo from=24u to=32u
let rip = (cmmax-cmmin)*1e3
let cmoff = (cmavg - $vddv/2)*1e3
echo "cm_ripple_mv = $&rip"
echo "cm_offset_mv = $&cmoff"
.endc
.end
