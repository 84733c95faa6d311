model bench, int2: the folded-cascode OTA's gain in int2's network
* Run by benches/model.py, which writes int2_brk with scripts/loopcut.py: the int2 that signoff gives,
* with the OTA's input gates moved off the summing nodes sa/sb onto ga/gb (the CM loop closed). The
* differential loop is broken at AC between the summing nodes and the gates (1 MH, and 1 F from each
* gate to its source); at DC the gates sit on the summing nodes, which the network holds at VDD/2
* (inputs and bridge outputs at VDD/2: the OTA's own gain of about 40 dB needs no servo). RST low;
* VH from VDD/2 through 150 k, unbypassed (the vcm block's tap); IB 10 uA; each output loaded by
* 0.5 pF (two comparator inputs and wiring).
* Writes model_int2_a.dat: frequency, |A|, phase(A), A = (OP - ON)/(ga - gb), 10 Hz to 1 GHz; and
* model_int2_y.dat: frequency, V(sa), V(on) (real, imaginary) for 1 A into sa alone (the gates'
* sources at zero), 10 Hz to 1 GHz: 1 = V(sa)(1/R3 + 1/Rfb3) + sC3 (V(sa) - V(on)) gives the
* network's conductance and C3 (the folded cascode's output is far from a short: ON follows).
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Vvh vhs 0 {vdd/2}
Rvh vhs vh 150k
Vin inps 0 {vdd/2}
Rinp inps inp 100
Rinn inps inn 100
Vfb fbs 0 {vdd/2}
Rfbp fbs fbp 1
Rfbn fbs fbn 1
Vrst rst 0 0
XBRK vdd 0 ib inp inn vh fbp fbn rst op on sa sb ga gb int2_brk
Cl1 op 0 0.5p
Cl2 on 0 0.5p
Lba sa ga 1e6
Lbb sb gb 1e6
Cba ga ia 1
Cbb gb ib_ 1
Via ia 0 dc 0 ac 0.5
Vib ib_ 0 dc 0 ac -0.5
Iz 0 sa dc 0 ac 0
.control
op
let okop = abs(v(op)-v(on)) lt 0.5 and abs((v(op)+v(on))/2 - v(vh)) lt 0.1
if okop
  echo "model_int2 op ok"
else
  echo "model_int2 error: operating point (outputs not at VH)"
end
ac dec 10 10 1g
let a = (v(op)-v(on))/(v(ga)-v(gb))
let am = mag(a)
let ap = cph(a)
set wr_singlescale
set wr_vecnames
wrdata model_int2_a.dat am ap
alter @via[acmag] = 0
alter @vib[acmag] = 0
alter @iz[acmag] = 1
ac dec 10 10 1g
let sar = real(v(sa))
let sai = imag(v(sa))
let onr = real(v(on))
let oni = imag(v(on))
wrdata model_int2_y.dat sar sai onr oni
.endc
.end
