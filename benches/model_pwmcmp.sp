model bench, pwmcmp: delay and offset at the triangle's slope
* One comparator; INN at VH = VDD/2; INP a triangle of +-0.3 V about VH at 1 V/us (the carrier's
* slope, 0.4 VDD in 2 us at 5 V), through 50 ohm, two periods of 1.2 us; load 50 fF (the hbridge
* mux's inputs and wiring), as benches/pwmcmp.sp loads it. Writes model_pwmcmp.dat: time, INP - INN,
* OUT (V). benches/model.py takes each crossing of INP - INN through zero and of OUT through VDD/2:
* a rising crossing comes VOS/slope + the delay late, a falling one -VOS/slope + the delay.
VDD vdd 0 {vdd}
IB vdd ib 10u
VN inn 0 {vdd/2}
VP inps 0 pwl(0 {vdd/2-0.3} 0.6u {vdd/2+0.3} 1.2u {vdd/2-0.3} 1.8u {vdd/2+0.3} 2.4u {vdd/2-0.3})
RP inps inp 50
X1 vdd 0 ib inp inn out pwmcmp
CL out 0 50f
.control
tran 0.05n 2.4u 0 0.1n
let d = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata model_pwmcmp.dat d v(out)
.endc
.end
