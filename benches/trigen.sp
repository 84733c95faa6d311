trigen bench: loop gains of the integrating amplifier and of the DC servo, triangle amplitude, mean and settling
* Figures:
*   pm_deg        phase margin of the integrating amplifier's loop, broken at its inverting input (SG)
*   servo_fc_khz, servo_pm_deg   crossover and phase margin of the DC servo's loop, broken at its
*                 sense input (TS, the T-network's end at TRI), the amplifier's loop closed
*                 (both at the operating point with CLK at VDD/2)
*   tri_vpp_v     TRI's peak-to-peak over the final window (last 10 carrier periods)
*   tri_cm_mv     |mean of TRI - VH| over the final window (tri_cm_signed_mv with its sign)
*   tri_settle_us time from the clock's first edge after which every carrier-period mean stays
*                 within 5 mV of the final window's mean
*   tri_idd_ua    the cell's VDD-pin current over the final window (IB not counted)
*   tri_en_settle_us, tri_en_cm_mv   the same from EN in a second copy fed by the bias cell: EN low
*                 at the operating point (no bias), the clock running from 1 us, EN high at 6 us, as on
*                 the board; the settling is counted from EN
* The transient copies run 60 carrier periods (241 us): at 45 and 55 % duty the servo learns the
* clock's mean current within 0.1 ms at every corner (ss_hot the slowest), and the final window
* (201-241 us) reads the settled mean; the settling scan covers the 50 periods before it, and a run
* whose mean is still moving by then prints no mean (the rows then fail).
* Each run is 21-29 CPU-seconds (signoff sim, -j 1, the four corners).
* VH: the unbypassed 2 x 200 k tap (as the vcm cell gives it). Load: two comparator inputs, 2 x 150 fF.

VDD vdd 0 {vdd}
.param duty=0.5

* ---- loop-gain copy 1: core with S and SG split by 1 kH (DC closed) and 1 F from the injection ----
IBl vdd ibl 10u
RH1l vdd vhl 200k
RH2l vhl 0 200k
VCKl ckl 0 {vdd/2}
RCKl ckl clkl 50
Xl vdd 0 ibl clkl vhl tril sl sgl tril trigen_core
CLl tril 0 300f
Lbrk sl sgl 1k
Cbrk sgl inj 1
Vinj inj 0 dc 0 ac 1
* The operating point starts copy 1's loop at VH. Its Newton steps fail at some corners, and ngspice
* then takes a transient operating point, in which the 1 F holds SG near its start and the copy
* ends with TRI at VDD (ss/125 C, ss/-40 C with low poly: no crossover, pm_deg void; the cell itself
* settles at VH there, its DC solved alone and in the transient copies). Design notes, Session 4.
.nodeset v(sl)={vdd/2} v(sgl)={vdd/2} v(tril)={vdd/2}

* ---- loop-gain copy 2: core with a series voltage injection from TRI (the amplifier's output, some
* ohms) to the servo's sense input TS (Ra, 0.4 M): T = -v(TRI)/v(TS) with an error of the order of
* their impedance ratio. (An L/C break here carries the servo's DC current through 1 kH, which the
* transient then integrates: it stalled the run.) ----
IBs vdd ibs 10u
RH1s vdd vhs 200k
RH2s vhs 0 200k
VCKs cks 0 {vdd/2}
RCKs cks clks 50
Xs vdd 0 ibs clks vhs tris ss ss tss trigen_core
CLs tris 0 300f
Vinjs tss tris dc 0 ac 1

* ---- transient copy 1: the cell as it is used, biased from the start ----
IBt vdd ibt 10u
RH1 vdd vh 200k
RH2 vh 0 200k
* CLK starts at VDD/2 (balanced operating point), low from 2 ns, first rise at 1 us: the triangle
* starts at VH a quarter period before its first peak, so it starts centred
VCK0 ck0 0 pwl(0 {vdd/2} 2n 0)
VCK ck1 ck0 pulse(0 {vdd} 1u 5n 5n {duty*4u-5n} 4u)
RCK ck1 clk 50
* the cell's supply pin current
VIT vdd vddt 0
Xt vddt 0 ibt clk vh tri trigen
CLt tri 0 300f

* ---- transient copy 2: from EN, IB from the bias cell (its other outputs end in VSS) ----
RH1e vdd vhe 200k
RH2e vhe 0 200k
VCKe cke 0 pulse(0 {vdd} 1u 5n 5n {duty*4u-5n} 4u)
RCKe cke clke 50
VENe ene 0 pwl(0 0 6u 0 6.005u {vdd})
REN ene en 50
XB vdd 0 en 0 0 ibe 0 0 0 0 bias
Xe vdd 0 ibe clke vhe trie trigen
CLe trie 0 300f

.save v(sl) v(sgl) v(tris) v(tss) v(vhs) v(tri) v(vh) v(trie) v(vhe) i(VIT)
+ v(tril) v(vhl) v(xl.vi) v(xl.x) v(xl.rst)

.control
* vectors that outlive the transient's plot (linearize makes a new one) sit in the const plot
setplot const
let f1 = 0
let f2 = 0
let vpp = 0
let cms = 0
let ecm = 0
let idd = 0
let opok = 0
let dtl = 0
let dts = 0
op
print v(tril) v(vhl) v(xl.vi) v(xl.x) v(xl.rst)
* both loop-gain copies must sit at their working point (TRI within 0.1 V of VH), or no margin is
* printed and the rows fail
let const.dtl = v(tril) - v(vhl)
let const.dts = v(tris) - v(vhs)
let const.opok = (abs(dtl) lt 0.1) and (abs(dts) lt 0.1)
ac dec 20 100 1g
* integrating amplifier's loop. Its margin is the principal phase of -T at the crossover: with the
* servo's integral the phase below 1 kHz sits near -180 deg, and a phase unwrapped from 100 Hz read
* 440 deg at ff_cold
let tl = -v(sl)/v(sgl)
let tmag = db(tl)
let tphm = 180/pi*ph(-tl)
meas ac fc when tmag=0 fall=1
meas ac pm find tphm at=fc
meas ac a_dc find tmag at=1k
if opok
  echo "pm_deg = $&pm"
else
  echo "trigen bench error: a loop-gain copy's operating point is off VH (TRI - VH $&dtl and $&dts V)"
end
* servo's loop: T = -TRI/TS; below its crossover the integral takes its phase to -180 deg, so the
* margin is read as the principal phase of -T at the crossover
let tsv = -v(tris)/v(tss)
let smag = db(tsv)
let sphm = 180/pi*ph(-tsv)
meas ac sfc when smag=0 fall=1
meas ac spm find sphm at=sfc
let sfck = sfc/1000
if opok
  echo "servo_fc_khz = $&sfck"
  echo "servo_pm_deg = $&spm"
end

* The transient leaves copy 1's break out: with S and SG joined by 1 kH, S's few pF ring with it
* near 5 kHz and the run stalled (both loop-gain copies present, 401 us did not finish in 15 min).
alter lbrk = 1e-9
alter cbrk = 1e-18
* 60 carrier periods from the first clock edge at 1 us; 20 ns steps at most
tran 20n 241u 0
meas tran vmax max v(tri) from=201u to=241u
meas tran vmin min v(tri) from=201u to=241u
meas tran tavg avg v(tri) from=201u to=241u
meas tran hav avg v(vh) from=201u to=241u
meas tran ivdd avg i(VIT) from=201u to=241u
meas tran eavg avg v(trie) from=201u to=241u
meas tran ehav avg v(vhe) from=201u to=241u
let const.vpp = vmax - vmin
let const.cms = 1000*(tavg - hav)
let const.ecm = abs(1000*(eavg - ehav))
let const.idd = 1e6*ivdd
* settling: the last carrier period whose mean lies more than 5 mV from the final window's mean.
* Period means from running integrals on a uniform 20 ns grid, where the periods' edges
* (1 us + k x 4 us) are grid points 50 + 200 k
let d1 = v(tri) - v(vh)
let d2 = v(trie) - v(vhe)
let const.f1 = tavg - hav
let const.f2 = eavg - ehav
linearize d1 d2
* the record for the datasheet's settling plot (scripts/plots.py trigen)
set wr_singlescale
set wr_vecnames
wrdata trigen.dat d1 d2
let y1 = integ(d1)
let y2 = integ(d2)
let last1 = 1u
let last2 = 6u
let k = 0
while k < 50
  let i1 = 50 + 200*k
  let i2 = i1 + 200
  let p1 = (y1[i2] - y1[i1])/4u
  let p2 = (y2[i2] - y2[i1])/4u
  if abs(p1 - f1) > 5m
    let last1 = time[i2]
  end
  if abs(p2 - f2) > 5m
    let last2 = time[i2]
  end
  let k = k + 1
end
let st1 = 1e6*(last1 - 1u)
let st2 = 1e6*(last2 - 6u)
let cm = abs(cms)
echo "tri_vpp_v = $&vpp"
echo "tri_idd_ua = $&idd"
* The final window's mean is a settled figure only if the period means have stayed within 5 mV of
* it for at least the 5 periods before it; else the mean is not printed and the rows fail
if last1 < 181u
  echo "tri_cm_signed_mv = $&cms"
  echo "tri_cm_mv = $&cm"
  echo "tri_settle_us = $&st1"
else
  echo "trigen bench: the triangle's mean did not settle before the final window (last period out at $&last1 s)"
end
if last2 < 181u
  echo "tri_en_cm_mv = $&ecm"
  echo "tri_en_settle_us = $&st2"
else
  echo "trigen bench: the EN copy's mean did not settle before the final window (last period out at $&last2 s)"
end
.endc
.end
