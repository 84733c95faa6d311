model bench, int1: the OTA's loaded gain, the summing node's admittance and the input stage's noise
* Run by benches/model.py, which writes int1_brk as benches/int1.py does (scripts/loopcut.py: the int1
* that signoff gives, with the OTA's input gates moved off the summing nodes sa/sb onto ga/gb; the CM
* sense gate stays on its net: the CM loop is closed). The fixture is benches/int1.sp's: RUN and BREN
* high, RST low, trim code dac_code (128 unless the bench sets it), inputs and bridge outputs at VDD/2, VCM from VDD/2 through 100 k with
* 1 uF, int2's R3/R4 (four 50 k units) to VH and 1 pF as each output's load, and the DC servo that
* holds OP - ON at zero through FBP/FBN (100 k, AC ground through 1 F). The differential loop is
* broken at AC between the summing nodes and the gates (1 MH, and 1 F from each gate to its source).
* Writes (wrdata):
*   model_int1_ac.dat   frequency, |A|, phase(A): A = (OP - ON)/(ga - gb), the OTA's gain in its
*                       network, 10 points a decade, 10 Hz to 1 GHz
*   model_int1_y.dat    the same frequencies, 1 A into sa alone (the gates' sources at zero): V(sa)
*                       and V(on) (real, imaginary): 1 = V(sa)(1/R1 + 1/Rfb + s 185f) + sC1 (V(sa) -
*                       V(on)) gives the network's conductance and C1 (ON moves a little: the
*                       OTA's output is not a short)
*   model_int1_eo.dat   .noise of OP - ON (V/sqrt(Hz)), 10 Hz to 100 kHz: the OTA's own noise (its
*                       gates on the 1 F, AC ground)
*   model_int1_s.dat    20 kHz, with 1 V of AC on VDD alone: OP - ON and sa - sb (real, imaginary):
*                       the OTA's supply path (over A: input-referred) and the trim DAC's at code dac_code
*                       (the difference of its outputs' currents: (sa - sb) Y less what C1 brings
*                       from OP - ON), on this netlist's own asymmetries (int1's extraction)
* The noise of sa - sb on this fixture is not the network's alone: the OTA's output noise reaches sa
* through C1 (about 11 uV/sqrt(Hz) at 1 kHz at tt, against some 36 nV/sqrt(Hz) of the resistors), so
* the network's thermal noise is taken from the fitted admittance (4kT Re(Y)) by benches/model.py.
* .option sparse: the header's KLU breaks .noise (tool notes), and the bench's AC runs agree with it.
.option sparse
Vdd vdd 0 dc {vdd} ac 0
Iib vdd ib 10u
Iibd vdd ibd 10u
Vvcm vcms 0 {vdd/2}
Rvcm vcms vcm 100k
Cvcm vcm 0 1u
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Bfbp fbpe 0 V = v(vh) + 0.5*(v(op)-v(on))
Bfbn fbne 0 V = v(vh) - 0.5*(v(op)-v(on))
Rfbp fbpe fbp 100k
Rfbn fbne fbn 100k
Cfbp fbp 0 1
Cfbn fbn 0 1
Vrun run 0 {vdd}
Vbren bren 0 {vdd}
Vrst rst 0 0
* The held trim code (benches/model.py sets it: psrr fits the DAC's supply path at the code it holds)
.param dac_code=128
Vcodev codev 0 {dac_code}
Vb0 b0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
Vb1 b1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
Vb2 b2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
Vb3 b3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
Vb4 b4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
Vb5 b5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}
Vb6 b6 0 {vdd*(floor(dac_code/64) - 2*floor(dac_code/128))}
Vb7 b7 0 {vdd*(floor(dac_code/128) - 2*floor(dac_code/256))}
XBRK vdd 0 ib ibd inp inn vcm fbp fbn run bren rst b0 b1 b2 b3 b4 b5 b6 b7 op on sa sb ga gb int1_brk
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
Lba sa ga 1e6
Lbb sb gb 1e6
Cba ga ia 1
Cbb gb ib_ 1
Via ia 0 dc 0 ac 0.5
Vib ib_ 0 dc 0 ac -0.5
Cra sa 0 185f
Crb sb 0 185f
Iz 0 sa dc 0 ac 0
.control
op
* away from code 128 the DAC's DC current (3.9 nA an LSB) leaves OP - ON at about 1.2 mV an LSB
* through the servo's 300 k (Rfb + 100 k): the check allows 1.5 mV an LSB beside its 10 mV
let okop = abs(v(op)-v(on)) lt 0.01 + 1.5e-3*abs(v(codev)-128) and abs((v(op)+v(on))/2 - v(vdd)/2) lt 0.05
if okop
  echo "model_int1 op ok"
else
  echo "model_int1 error: operating point (outputs not at VCM)"
end
* the noise first, so that its plots are noise1 (spectrum) and noise2 (integrated); a missing plot or
* vector is an ngspice error, which fails the bench
noise v(op,on) via dec 10 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_int1_eo.dat onoise_spectrum
ac dec 10 10 1g
let a = (v(op)-v(on))/(v(ga)-v(gb))
let am = mag(a)
let ap = cph(a)
wrdata model_int1_a.dat am ap
alter @via[acmag] = 0
alter @vib[acmag] = 0
alter @iz[acmag] = 1
ac dec 10 10 1g
let sar = real(v(sa))
let sai = imag(v(sa))
let onr = real(v(on))
let oni = imag(v(on))
wrdata model_int1_y.dat sar sai onr oni
* supply paths at 20 kHz, every other AC source at zero: 1 V on VDD (the cell's supply, IB and IBD
* from ideal current sources, VCM and the inputs quiet as on the board, FBP/FBN at AC ground)
alter @iz[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 20k 20k
let od = v(op) - v(on)
let sd = v(sa) - v(sb)
let odr = real(od)
let odi = imag(od)
let sdr = real(sd)
let sdi = imag(sd)
wrdata model_int1_s.dat odr odi sdr sdi
.endc
.end
