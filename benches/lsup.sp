* lsup and lsdn: delays and levels at DVDD = {dvdd}, VDD = {vdd}
* A 1.8 V pulse drives a kit sky130_fd_sc_hd__buf_2 on DVDD, which drives lsup (as calctl does);
* lsup's 5 V output drives lsdn, whose output drives a buf_2 on DVDD (as pgood and sign do).
* A second lsup sees VDD ramp with DVDD absent (0 V) and must hold Y low.

VDD  vdd  0 {vdd}
VDVD dvdd 0 {dvdd}
* logic-level stimulus, 50 ohm source, 1 ns edges, 400 ns period
VIN  vin0 0 PULSE(0 {dvdd} 50n 1n 1n 199n 400n)
RIN  vin0 vin 50
XB1  vin 0 0 dvdd dvdd a sky130_fd_sc_hd__buf_2
XUP  dvdd vdd 0 a y lsup
* lsup load: lsdn below plus about 20 fF of wire and a second gate
CY   y 0 20f
XDN  vdd dvdd 0 y z lsdn
XB2  z 0 0 dvdd dvdd zb sky130_fd_sc_hd__buf_2
CZB  zb 0 5f

* DVDD absent: VDD2 ramps 0 -> vdd in 5 us, DVDD2 = 0, input held low by an unpowered buf_2
VDD2 vdd2 0 PWL(0 0 100n 0 5.1u {vdd})
VIN2 vin2 0 0
XB3  vin2 0 0 0 0 a2 sky130_fd_sc_hd__buf_2
XUP2 0 vdd2 0 a2 y2 lsup
CY2  y2 0 20f

.save v(vdd) v(dvdd) v(vin) v(a) v(y) v(z) v(y2) v(vdd2)
.option method=gear
.tran 0.1n 8u

.control
run
let vh = v(vdd)[0]
let vl = v(dvdd)[0]
let hh = vh/2
let hl = vl/2
meas tran tup_r TRIG v(a) VAL=$&hl RISE=2 TARG v(y) VAL=$&hh RISE=2
meas tran tup_f TRIG v(a) VAL=$&hl FALL=2 TARG v(y) VAL=$&hh FALL=2
meas tran tdn_r TRIG v(y) VAL=$&hh RISE=2 TARG v(z) VAL=$&hl RISE=2
meas tran tdn_f TRIG v(y) VAL=$&hh FALL=2 TARG v(z) VAL=$&hl FALL=2
meas tran yhi FIND v(y) AT=1040n
meas tran ylo FIND v(y) AT=840n
meas tran zhi FIND v(z) AT=1040n
meas tran zlo FIND v(z) AT=840n
meas tran y2max MAX v(y2) FROM=6u TO=8u
let lsup_delay_ns = 1e9*max(tup_r, tup_f)
let lsdn_delay_ns = 1e9*max(tdn_r, tdn_f)
let levels_ok = (yhi gt 0.95*vh) and (ylo lt 0.05*vh) and (zhi gt 0.95*vl) and (zlo lt 0.05*vl)
let y_dvdd_absent_ok = y2max lt 0.05*vh
print lsup_delay_ns lsdn_delay_ns levels_ok y_dvdd_absent_ok
.endc
.end
