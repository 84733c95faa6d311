trigen bench: loop gain of the integrating amplifier in its network, triangle amplitude and mean
* Figures: pm_deg (phase margin of the loop broken at the amplifier's inverting input, at the
* operating point with CLK at VDD/2), tri_vpp_v and tri_cm_mv (mean of TRI minus mean of VH over
* whole carrier periods) from a transient with CLK fed through 50 ohm with 5 ns edges.
* VH: the unbypassed 2 x 200 k tap (as the vcm cell gives it). Load: two comparator inputs, 2 x 150 fF.

VDD vdd 0 {vdd}

* ---- loop-gain copy: core with S and SG split by 1 kH (DC closed) and 1 F from the injection ----
IBl vdd ibl 10u
RH1l vdd vhl 200k
RH2l vhl 0 200k
VCKl ckl 0 {vdd/2}
RCKl ckl clkl 50
Xl vdd 0 ibl clkl vhl tril sl sgl trigen_core
CLl tril 0 300f
Lbrk sl sgl 1k
Cbrk sgl inj 1
Vinj inj 0 dc 0 ac 1

* ---- transient copy: the cell as it is used ----
IBt vdd ibt 10u
RH1 vdd vh 200k
RH2 vh 0 200k
* CLK starts at VDD/2 (balanced operating point), low from 2 ns, first rise at 1 us: the triangle
* starts at VH a quarter period before its first peak, so it starts centred
VCK0 ck0 0 pwl(0 {vdd/2} 2n 0)
.param duty=0.5
VCK ck1 ck0 pulse(0 {vdd} 1u 5n 5n {duty*4u-5n} 4u)
RCK ck1 clk 50
Xt vdd 0 ibt clk vh tri trigen
CLt tri 0 300f

.control
op
print v(tril) v(vhl) v(xl.vi) v(xl.x) i(VDD)
ac dec 20 100 1g
let tl = -v(sl)/v(sgl)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tmag=0 fall=1
meas ac phc find tph at=fc
meas ac ph1k find tph at=1k
meas ac a_dc find tmag at=1k
* the phase is unwrapped from 100 Hz, where the loop's phase sits near 0 (checked: ph1k)
let pm = phc + 180
echo "pm_deg = $&pm"
tran 20n 80u 0
meas tran vmax max v(tri) from=60u to=80u
meas tran vmin min v(tri) from=60u to=80u
meas tran tavg avg v(tri) from=60u to=80u
meas tran hav avg v(vh) from=60u to=80u
meas tran ivdd avg i(VDD) from=60u to=80u
let vpp = vmax - vmin
let cm = 1000*(tavg - hav)
echo "tri_vpp_v = $&vpp"
echo "tri_cm_mv = $&cm"
print -ivdd
.endc
.end
