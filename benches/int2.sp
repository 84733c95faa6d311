int2 bench: the OTA's differential and common-mode loops in int2's own network, and the CM ripple
* int2 is instantiated as its two halves, int2_net (R, C, reset switches) and the OTA's ota_core +
* ota_cms (the same subcircuits that the cell int2 joins), so that the loops can be broken at
* high-impedance gates: the differential loop between the summing nodes SA/SB and the OTA's input
* gates, the CM loop between the CM-sense node and the CMFB pair's gate. Each break is an inductor
* (1 MH: closed at DC, open at AC) and a capacitor (1 F) from the gate to an AC source; the return node
* keeps a copy of the gate capacitance it lost. A break that is not being measured is closed by alter.
* Return ratio T = -v(return)/v(gate); PM = 180 + phase(T) where |T| falls through 1.
* The cell int2 itself (XDUT, closed loops, same fixture) carries the CM-ripple transient.
* Operating point: RST low; inputs (int1's outputs) at VDD/2 through 100 ohm, bridge outputs at VDD/2
* through 1 ohm; VH from VDD/2 through 150 k with no bypass (the vcm block's unbypassed tap, gate loads
* only); IB 10 uA; outputs loaded by 0.5 pF each (two comparator inputs and wiring).
* Figures: pm_deg, ugf_mhz (differential loop), cmfb_pm_deg, cmfb_ugf_mhz, ota_gain_db (OTA gain at
* 10 Hz in this network: gate loads only, the OTA's own gain), ota_iq_ua (the OTA's VDD current with IB),
* cm_ripple_mv (peak-to-peak output CM with a 0/VDD 250 kHz square on FBP and FBN together),
* cm_offset_mv (mean output CM minus VDD/2 during that square).
Vdd vdd 0 {vdd}
* the OTA's supply through an ammeter (its current alone)
Vota vdd vdda 0
Iib vdda ib 10u
Vvh vhs 0 {vdd/2}
Rvh vhs vh 150k
Rvht vhs vht 150k
Vin vins 0 {vdd/2}
Rinp vins inp 100
Rinn vins inn 100
* bridge outputs: DC VDD/2 for the AC runs; the pulse levels are altered for the ripple transient
Vfbp fbps 0 PULSE({vdd/2} {vdd/2} 100n 10n 10n 1.99u 4u)
Vfbn fbns 0 PULSE({vdd/2} {vdd/2} 100n 10n 10n 1.99u 4u)
Rfbp fbps fbp 1
Rfbn fbns fbn 1
Vrst rst 0 0
XNET vdd 0 inp inn fbp fbn rst op on sa sb int2_net
XCORE vdda 0 ib ga gb op on vh gs ota_core
XSNS 0 op on sr ota_cms
Cl1 op 0 0.5p
Cl2 on 0 0.5p
* the cell itself, closed loops, for the ripple transient (its own VH divider leg)
XDUT vdd 0 ibt inp inn vht fbp fbn rst opt ont int2
Iibt vdd ibt 10u
Cl1t opt 0 0.5p
Cl2t ont 0 0.5p
* differential break at the OTA's input gates
Lba sa ga 1e6
Lbb sb gb 1e6
Cba ga ia 1
Cbb gb ib_ 1
Via ia 0 dc 0 ac 0.5
Vib ib_ 0 dc 0 ac -0.5
* copies of the gate capacitance the return nodes lose (cgg of XM2/XM3 and XM14 at the operating point)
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
print v(op) v(on) v(sa) v(sb) v(vh) v(xcore.vcmc) v(xcore.tail) v(xcore.fa) v(xcore.pa)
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
