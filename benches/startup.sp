* bias start-up: EN step, VDD ramps of 1 us and 1 ms with EN high, from a transient
* Three bias instances, each with its own supply, all seven outputs into diode-connected nfets
* (the blocks' mirror inputs, W/L = 4/1). One output of each is measured through a 0 V source.
* A: VDD steady, EN 0 -> VDD at 5 us (50 ohm, 5 ns edges), EN low at 40 us (held-off time), EN high
*    again at 60 us.
* B: VDD ramps 0 -> vdd in 1 us from 1 us, EN tied to VDD through 50 ohm; at 30 us VDD steps up by
*    100 mV in 1 us (supply sensitivity of the output current).
* C: VDD ramps 0 -> vdd in 1 ms from 1 us, EN tied to VDD through 50 ohm.
* t_start is taken from the end of each stimulus to the last time the output is outside +-5% of
* its final value (0 when it is already inside by then).

.subckt diodes I1 I2 I3 I4 I5 I6 I7 VSS
XM1 I1 I1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 I2 I2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 I3 I3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 I4 I4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 I5 I5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 I6 I6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 I7 I7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pF of wire on each bias line
C1 I1 VSS 0.5p
C2 I2 VSS 0.5p
C3 I3 VSS 0.5p
C4 I4 VSS 0.5p
C5 I5 VSS 0.5p
C6 I6 VSS 0.5p
C7 I7 VSS 0.5p
.ends diodes

* case A
VDDA vdda 0 {vdd}
VENA ena0 0 PWL(0 0 5u 0 5.005u {vdd} 40u {vdd} 40.005u 0 60u 0 60.005u {vdd})
RENA ena0 ena 50
XBA vdda 0 ena ia1 ia2 ia3 ia4 ia5 ia6 ia7 bias
VMA ia1 la1 0
XLA la1 ia2 ia3 ia4 ia5 ia6 ia7 0 diodes
* case B
VDDB vddb 0 PWL(0 0 1u 0 2u {vdd} 30u {vdd} 31u {vdd+0.1})
RENB vddb enb 50
XBB vddb 0 enb ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
VMB ib1 lb1 0
XLB lb1 ib2 ib3 ib4 ib5 ib6 ib7 0 diodes
* case C
VDDC vddc 0 PWL(0 0 1u 0 1.001m {vdd})
RENC vddc enc 50
XBC vddc 0 enc ic1 ic2 ic3 ic4 ic5 ic6 ic7 bias
VMC ic1 lc1 0
XLC lc1 ic2 ic3 ic4 ic5 ic6 ic7 0 diodes

.save i(VMA) i(VMB) i(VMC) v(ena) v(vddb) v(vddc) i(VDDA)
.option method=gear
.tran 5n 1.05m 0 100n

.control
run
* final values
meas tran ifa FIND i(VMA) AT=39u
meas tran ifb FIND i(VMB) AT=29u
meas tran ifb2 FIND i(VMB) AT=45u
meas tran ifc FIND i(VMC) AT=1.05m
* case A: start after EN rising at 5 us
let lo = 0.95*ifa
let hi = 1.05*ifa
meas tran ta_lo WHEN i(VMA)=$&lo RISE=1 FROM=5u TO=39u
meas tran ta_max MAX i(VMA) FROM=5u TO=39u
let ta = ta_lo
if ta_max > hi
  meas tran ta_hi WHEN i(VMA)=$&hi FALL=LAST FROM=5u TO=39u
  let ta = ta_hi
end
let ta = ta - 5.0025u
* case A: second start after EN rising at 60 us
meas tran ta2_lo WHEN i(VMA)=$&lo RISE=1 FROM=60u TO=100u
let ta2 = ta2_lo - 60.0025u
* case A: hold time after EN falling at 40 us (output below 50%) and the off current
let half = 0.5*ifa
meas tran toff WHEN i(VMA)=$&half FALL=1 FROM=40u TO=60u
let t_hold_us = 1e6*(toff - 40.0025u)
meas tran ioff FIND i(VMA) AT=59u
meas tran iddoff FIND i(VDDA) AT=59u
meas tran iddon FIND i(VDDA) AT=39u
* case B: start after the 1 us ramp ends at 2 us
let lo = 0.95*ifb
let hi = 1.05*ifb
meas tran tb_lo WHEN i(VMB)=$&lo RISE=1 FROM=1u TO=29u
meas tran tb_max MAX i(VMB) FROM=1u TO=29u
let tb = tb_lo
if tb_max > hi
  meas tran tb_hi WHEN i(VMB)=$&hi FALL=LAST FROM=1u TO=29u
  let tb = tb_hi
end
let tb = tb - 2u
* case C: start after the 1 ms ramp ends at 1.001 ms
let lo = 0.95*ifc
let hi = 1.05*ifc
meas tran tc_lo WHEN i(VMC)=$&lo RISE=1 FROM=1u TO=1.05m
meas tran tc_max MAX i(VMC) FROM=1u TO=1.05m
let tc = tc_lo
if tc_max > hi
  meas tran tc_hi WHEN i(VMC)=$&hi FALL=LAST FROM=1u TO=1.05m
  let tc = tc_hi
end
let tc = tc - 1.001m
let t_en_us = max(0, 1e6*max(ta, ta2))
let t_ramp1u_us = max(0, 1e6*tb)
let t_ramp1m_us = max(0, 1e6*tc)
let t_start_us = max(0, max(t_en_us, max(t_ramp1u_us, t_ramp1m_us)))
let ib_ua = 1e6*ifa
let ib_dsupply_pct = 100*abs(ifb2 - ifb)/ifb
let ioff_na = 1e9*abs(ioff)
let idd_ua = -1e6*iddon
let idd_off_na = -1e9*iddoff
print t_start_us t_en_us t_ramp1u_us t_ramp1m_us ib_ua ib_dsupply_pct t_hold_us ioff_na idd_ua idd_off_na
.endc
.end
