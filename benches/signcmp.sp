signcmp bench: correlated double sampling decisions with a held offset and common-mode ripple
* Five calibration steps of 28 us as calctl runs them: int1 (the input) is held in reset while TRK is
* high (2 us, from a falling clock edge to the rising one), its differential output sitting at a held
* offset Voff; TRK falls at the rising edge and the input ramps by dV over the 6 integrate clocks
* (24 us); calctl strobes OUT at the rising edge that ends them, 24 us after TRK fell, and TRK rises
* again 2 us later. OUT, read 20 ns before each strobe, must be VDD for dV > 0 and 0 else.
*   k:      0     1     2     3     4
*   Voff: -30   +30   +30   -30   -30  mV
*   dV:    -1    +1    -1    +1    -1  mV      (OUT: 0 1 0 1 0)
* Common mode 2.5 V (VCM) plus a 300 mVpp 250 kHz trapezoid with 200 ns edges at odd microseconds
* (the bridge edges, 1 us from the clock edges at even microseconds). Inputs through 1 k each
* (int1's output), logic inputs through 50 ohm with 5 ns edges, IB = 10 uA (bench current standing
* in for one bias output), OUT into lsdn plus 20 fF. At 146 us RUN rises: the supply current then
* is the off current. The time step is bounded as in the whole-circuit benches (50 ns, trtol as
* signoff/achene.toml sets it), so the decisions hold under the same numerics.

VDD  vdd  0 {vdd}
VDVD dvdd 0 {dvdd}
VBS  vbs  0 {vdd}
IIB  vbs  ib 10u
* common mode: VCM plus ripple
VCMD vcm0 0 2.5
VRIP rip  vcm0 PULSE(-0.15 0.15 1u 200n 200n 1.8u 4u)
* differential input vd/2 on each side, as a PWL (V)
VDP  inp0 rip PWL(0u -15m 4u -15m 28u -15.5m 30u -15.5m 30.1u 15m 32u 15m 56u 15.5m 58u 15.5m 58.1u 15m 60u 15m
+ 84u 14.5m 86u 14.5m 86.1u -15m 88u -15m 112u -14.5m 114u -14.5m 114.1u -15m 116u -15m 140u
+ -15.5m 142u -15.5m)
EDN  inn0 rip inp0 rip -1
RIP  inp0 inp 1k
RIN  inn0 inn 1k
VTRK trk0 0 PULSE(0 {vdd} 2u 5n 5n 2u 28u 5)
RTRK trk0 trk 50
VRUN run0 0 PWL(0 0 146u 0 146.005u {vdd})
RRUN run0 run 50
XDUT vdd 0 ib inp inn run trk out signcmp
COUT out 0 20f
XLD  vdd dvdd 0 out outl lsdn
.save v(vdd) v(out) v(trk) v(inp) v(inn) i(VDD)
.tran 5n 152u 0 50n
.control
run
let vh = v(vdd)[0]
let hh = vh/2
* OUT as calctl's register sees it, 20 ns before each strobe; expected 0 1 0 1 0
meas tran o0 FIND v(out) AT=27.98u
meas tran o1 FIND v(out) AT=55.98u
meas tran o2 FIND v(out) AT=83.98u
meas tran o3 FIND v(out) AT=111.98u
meas tran o4 FIND v(out) AT=139.98u
let e0 = o0 gt hh
let e1 = o1 lt hh
let e2 = o2 gt hh
let e3 = o3 lt hh
let e4 = o4 gt hh
let errors = e0 + e1 + e2 + e3 + e4
let passes = 5 - errors
* supply current: over one step, and with RUN high
meas tran iavg AVG i(VDD) FROM=30u TO=58u
meas tran ioff AVG i(VDD) FROM=148u TO=152u
let idd_ua = -1e6*iavg
let idd_run_na = abs(1e9*ioff)
print errors passes idd_ua idd_run_na
.endc
.end
