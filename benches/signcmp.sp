* signcmp: correlated double sampling decisions with a held offset and common-mode ripple
* Five calibration steps of 28 us as calctl runs them (1 reset clock + 6 integrate clocks of 4 us):
* TRK high for 4 us from each step start t_k = 2 us + 28 us * k (int1 in reset, the differential
* input at a held offset Voff), then TRK low while the input ramps by dV over 24 us; STB rises at
* t_k + 28 us (the next step's start, as in calctl) for 4 us. OUT must be VDD for dV > 0, 0 else.
*   k:      0     1     2     3     4
*   Voff: -30   +30   +30   -30   -30  mV
*   dV:    -1    +1    -1    +1    -1  mV      (OUT: 0 1 0 1 0)
* Common mode 2.5 V (VCM) plus a 300 mVpp 250 kHz trapezoid with 200 ns edges at odd microseconds
* (the bridge edges, 1 us from the clock edges at even microseconds). Inputs through 1 k each
* (int1's output), logic inputs through 50 ohm with 5 ns edges, IB = 10 uA (ideal source standing
* in for one bias output), OUT into lsdn plus 20 fF. At 150 us RUN rises: the supply current then
* is the off current.

VDD  vdd  0 {vdd}
VDVD dvdd 0 {dvdd}
VBS  vbs  0 {vdd}
IIB  vbs  ib 10u
* common mode: VCM plus ripple
VCMD vcm0 0 2.5
VRIP rip  vcm0 PULSE(-0.15 0.15 1u 200n 200n 1.8u 4u)
* differential input vd/2 on each side, as a PWL (V)
VDP  inp0 rip PWL(0 -15m 2u -15m 2.1u -15m 6u -15m 30u -15.5m
+ 30.1u 15m 34u 15m 58u 15.5m
+ 58.1u 15m 62u 15m 86u 14.5m
+ 86.1u -15m 90u -15m 114u -14.5m
+ 114.1u -15m 118u -15m 142u -15.5m 160u -15.5m)
EDN  inn0 rip inp0 rip -1
RIP  inp0 inp 1k
RIN  inn0 inn 1k
* TRK: high 4 us at each step start; STB: high 4 us from each step's end
VTRK trk0 0 PULSE(0 {vdd} 2u 5n 5n 4u 28u 5)
RTRK trk0 trk 50
VSTB stb0 0 PULSE(0 {vdd} 30u 5n 5n 4u 28u 5)
RSTB stb0 stb 50
VRUN run0 0 PWL(0 0 150u 0 150.005u {vdd})
RRUN run0 run 50
XDUT vdd 0 ib inp inn run trk stb out signcmp
COUT out 0 20f
XLD  vdd dvdd 0 out outl lsdn

.save v(vdd) v(out) v(stb) v(trk) v(inp) v(inn) i(VDD) v(xdut.d)
.option method=gear trtol=1
.tran 1n 160u 0 5n

.control
run
let vh = v(vdd)[0]
let hh = vh/2
* OUT sampled 2 us after each decision (STB high); expected 0 1 0 1 0
meas tran o0 FIND v(out) AT=32u
meas tran o1 FIND v(out) AT=60u
meas tran o2 FIND v(out) AT=88u
meas tran o3 FIND v(out) AT=116u
meas tran o4 FIND v(out) AT=144u
let e0 = o0 gt hh
let e1 = o1 lt hh
let e2 = o2 gt hh
let e3 = o3 lt hh
let e4 = o4 gt hh
let errors = e0 + e1 + e2 + e3 + e4
let passes = 5 - errors
* decision time: STB's edge start (10% of VDD: the flip-flop's pass gates turn at about 1 V) to
* OUT crossing 50%, worst of the four transitions (cases 1-4; OUT's state before case 0 is free)
let lo = 0.1*vh
let td1 = 1
let td2 = 1
let td3 = 1
let td4 = 1
meas tran td1 TRIG v(stb) VAL=$&lo RISE=2 TARG v(out) VAL=$&hh CROSS=1 TD=57u
meas tran td2 TRIG v(stb) VAL=$&lo RISE=3 TARG v(out) VAL=$&hh CROSS=1 TD=85u
meas tran td3 TRIG v(stb) VAL=$&lo RISE=4 TARG v(out) VAL=$&hh CROSS=1 TD=113u
meas tran td4 TRIG v(stb) VAL=$&lo RISE=5 TARG v(out) VAL=$&hh CROSS=1 TD=141u
let decision_ns = 1e9*max(max(td1, td2), max(td3, td4))
* supply current: tracking/integrating (average over one step) and with RUN high
meas tran iavg AVG i(VDD) FROM=30u TO=58u
meas tran ioff AVG i(VDD) FROM=155u TO=160u
let idd_ua = -1e6*iavg
let idd_run_na = abs(1e9*ioff)
print errors passes decision_ns idd_ua idd_run_na
.endc
.end
