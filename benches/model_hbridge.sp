model bench, hbridge: switch resistance, edge delays with the load current of each sign, excursion
* Two halves A and B into the speaker (8 ohm + 40 uH) as benches/hbridge.sp wires them: VREF from
* bgr, EN high, SEL low, INA/INB from bench sources through 50 ohm with 1 ns edges; VLB, a source in
* series with the speaker, sets the load current at each run's operating point (the inductor carries
* it through the 50 ns that a run looks at).
*   op, A high and B low, VLB = 0: model_hbridge ron_h = (PVDD - OA)/I, ron_l = OB/I.
*   four transients of 50 ns, INA's edge at 20 ns, B low: A falling and A rising, each with
*   +0.3 A (out of A) and -0.3 A; each writes model_hbridge_K.dat: time, INA, OA (V), and prints
*   model_hbridge iK = the load current (A). benches/model.py reads the delay from INA crossing
*   VDD/2 to OA crossing PVDD/2: the short ones are the turn-off (the current itself moves OA), the
*   long ones the turn-off and the dead time (OA waits on a body diode), and the excursion beyond the
*   rail while it waits.
*   two more transients of 60 ns at 4 mA (A falling with the current out of A, A rising with it into
*   A): OA slews through the dead time on its own capacitance; benches/model.py reads COUT from the
*   slew between 0.7 and 0.4 of PVDD (model_hbridge_5.dat, _6.dat; model_hbridge i5, i6).
* dpv: PVDD's step from the corner's supply (benches/model.py runs the deck at 0 and at -+0.1 V
* for the dead time's supply slope, TDT_K)
.param dpv=0
VP pv 0 {vdd+dpv}
XR pv 0 vref rdy bgr
VEN en 0 {vdd}
VIA ia 0 pwl(0 {vdd} 1 {vdd})
RIA ia ina 50
VIB ib 0 0
RIB ib inb 50
XA pv 0 ina 0 0 en vref oa hbridge
XB pv 0 inb 0 0 en vref ob hbridge
RL oa ml 8
LL ml mb 40u
VLB mb ob 0
.control
op
let il = i(vlb)
let rh = (v(pv) - v(oa))/il
let rl = v(ob)/il
echo "model_hbridge ron_h = $&rh"
echo "model_hbridge ron_l = $&rl"
* the runs' settings, as variables (a vector of the op plot is not current in a transient's plot)
let vl1 = v(pv) - 0.3*(8 + rh + rl)
let vl2 = v(pv) + 0.3*(8 + rh + rl)
let vl3 = -0.3*(8 + 2*rl)
let vl4 = 0.3*(8 + 2*rl)
let pvv = v(pv)
let vl5 = v(pv) - 0.004*(8 + rh + rl)
let vl6 = 0.004*(8 + 2*rl)
set vl1 = $&vl1
set vl2 = $&vl2
set vl3 = $&vl3
set vl4 = $&vl4
set pvv = $&pvv
set vl5 = $&vl5
set vl6 = $&vl6
set wr_singlescale
set wr_vecnames
* 1: A falls, +0.3 A (out of A): A high and B low at the start
alter vlb dc = $vl1
alter @via[pwl] = [ 0 $pvv 20n $pvv 21n 0 1 0 ]
tran 0.05n 50n
let ik = i(vlb)[0]
echo "model_hbridge i1 = $&ik"
wrdata model_hbridge_1.dat v(ina) v(oa)
* 2: A falls, -0.3 A
alter vlb dc = $vl2
tran 0.05n 50n
let ik = i(vlb)[0]
echo "model_hbridge i2 = $&ik"
wrdata model_hbridge_2.dat v(ina) v(oa)
* 3: A rises, +0.3 A: A and B low at the start
alter vlb dc = $vl3
alter @via[pwl] = [ 0 0 20n 0 21n $pvv 1 $pvv ]
tran 0.05n 50n
let ik = i(vlb)[0]
echo "model_hbridge i3 = $&ik"
wrdata model_hbridge_3.dat v(ina) v(oa)
* 4: A rises, -0.3 A
alter vlb dc = $vl4
tran 0.05n 50n
let ik = i(vlb)[0]
echo "model_hbridge i4 = $&ik"
wrdata model_hbridge_4.dat v(ina) v(oa)
* 5 and 6: the dead time at a small load current (4 mA, the DC load current of a trim code 40 LSB
* off the middle), where OUT slews through the dead time on its own capacitance: A falls with
* +4 mA (out of A), A rises with -4 mA; model_hbridge_5.dat and _6.dat, 60 ns each
alter vlb dc = $vl5
alter @via[pwl] = [ 0 $pvv 20n $pvv 21n 0 1 0 ]
tran 0.05n 60n
let ik = i(vlb)[0]
echo "model_hbridge i5 = $&ik"
wrdata model_hbridge_5.dat v(ina) v(oa)
alter vlb dc = $vl6
alter @via[pwl] = [ 0 0 20n 0 21n $pvv 1 $pvv ]
tran 0.05n 60n
let ik = i(vlb)[0]
echo "model_hbridge i6 = $&ik"
wrdata model_hbridge_6.dat v(ina) v(oa)
.endc
.end
