int1 cell bench: the whole cell int1 (drawn: its extraction), output common-mode ripple from the bridge square
* The cell as one instance, closed loops, so that it runs on int1's extracted netlist as well as on its
* schematic (the int1 bench cuts a copy of the netlist for its loop gains). Setup as the first cut's int1
* bench had it for its ripple run: RUN and BREN high, RST low, trim code 128, IB and IBD 10 uA; inputs at
* VDD/2 through a slow servo that holds OUTP-OUTN near 0 V (an integrator moving INP-INN by at most +-10 mV, tanh-limited; a
* bench fixture); each output loaded like int2's input: R3 (four of int2's 50 k poly units in series) to
* VH = VDD/2, and 1 pF; VCM from VDD/2 through 100 k with 1 uF.
* Run: a 0/VDD 250 kHz square with 10 ns edges on FBP and FBN together, 32 us; the output CM is read over the
* last 8 us (two carrier periods).
* Figures: cm_ripple_mv (peak-to-peak output CM), cm_offset_mv (mean output CM minus VDD/2), cell_iq_ua (the
* cell's VDD current at the operating point, IB and IBD included). Each is printed only after a check on
* its analysis; otherwise a line starting "int1 cell bench error" and no figure, so the row fails.
Vdd vdd 0 {vdd}
Vam vdd vdda 0
Iib vdda ib 10u
Iibd vdda ibd 10u
Vvcm vcms 0 {vdd/2}
Rvcm vcms vcm 100k
Cvcm vcm 0 1u
Vin vins 0 {vdd/2}
Gst st 0 op on 1u
Cst st 0 1
Rst st 0 1e12
Binp inp vins V = 0.01*tanh(v(st)/0.02)
Binn inn vins V = -0.01*tanh(v(st)/0.02)
Vfbp fbps 0 PULSE(0 {vdd} 100n 10n 10n 1.99u 4u)
Vfbn fbns 0 PULSE(0 {vdd} 100n 10n 10n 1.99u 4u)
Rfbp fbps fbp 1
Rfbn fbns fbn 1
Vrun run 0 {vdd}
Vbren bren 0 {vdd}
Vrst rst 0 0
Vb7 b7 0 {vdd}
Vb0 b0 0 0
XDUT vdda 0 ib ibd inp inn vcm fbp fbn run bren rst b0 b0 b0 b0 b0 b0 b0 b7 op on int1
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
.control
op
let vdc = v(vdd)
set vddv = $&vdc
let iq_ua = i(vam)*1e6
let ok_op = abs(v(op)-v(on)) lt 0.01 and abs((v(op)+v(on))/2 - vdc/2) lt 0.05 and iq_ua gt 50 and iq_ua lt 1000
print v(op) v(on) v(st) iq_ua
if ok_op
  echo "cell_iq_ua = $&iq_ua"
else
  echo "int1 cell bench error: operating point (outputs not at CMREF, or current out of range)"
end
save op on
tran 2n 32u 0 5n
let tend = time[length(time)-1]
let vcmo = (v(op)+v(on))/2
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
  echo "int1 cell bench error: ripple transient did not reach 32 us or its measures failed"
end
.endc
.end
