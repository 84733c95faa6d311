* bgr: bandgap reference at the corner's process, vdd and temp: operating point, temperature and
* supply sweeps, start-up from a ramp and from the zero-current state
* Three bgr instances, each with its own supply and 1 pF on VBG (the gates of the two bridge
* halves' rail regulators and their wire):
* D: VDD = vdd steady. Operating point (vbg_v, ivdd_ua); DC sweep of temperature -40..125 C in
*    1 C steps at vdd (vbg_temp_pct, the worst distance from the 27 C point of the same sweep, in
*    % of it); DC sweep of VDD 4.5..5.5 V at the corner's temperature (vbg_supply_pct, in % of
*    vbg_v). In the transient D starts from the zero-current state, held by .ic: the mirror's gate
*    lines at VDD, every other core node and the start-up node at 0.
* A: VDD ramps 0 -> vdd in 10 us from t = 0.
* C: VDD ramps 0 -> vdd in 1 ms from t = 0 (a slow supply, where a start-up can stall).
* Each instance has its own operating point (A's and C's sources are at vdd for DC), and its start
* time runs from the stimulus (the ramp's end; t = 0 for D) to the last time its VBG is outside
* +-1 % of its own operating point (0 when it is already inside by then; under mismatch the three
* differ). startup_us is the worst of the three. vbg_peak_v is VBG's highest value in cases D and
* A (the start-up's overshoot, which the loads' gates see). A case whose VBG is outside its band at
* the end of the run, or an operating point that the transient does not reach (D within 0.1 %,
* VBG and supply current), prints no figure and a line that says why.

* the ramps (the control section repeats their ends: 10e-6 and 1e-3)
.param tramp_a = 10u
.param tramp_c = 1m

* case D
VDDD vddd 0 {vdd}
XBD vddd 0 vbgd rdyd bgr
CLD vbgd 0 1p
.ic v(xbd.vg)={vdd} v(xbd.vc)={vdd} v(xbd.va)=0 v(xbd.vb)=0 v(xbd.e2)=0 v(vbgd)=0 v(xbd.e3)=0
+ v(xbd.vt)=0 v(xbd.d1)=0 v(xbd.v1)=0 v(xbd.vs)=0
* case A
VDDA vdda 0 DC {vdd} PWL(0 0 {tramp_a} {vdd})
XBA vdda 0 vbga rdya bgr
CLA vbga 0 1p
* case C
VDDC vddc 0 DC {vdd} PWL(0 0 {tramp_c} {vdd})
XBC vddc 0 vbgc rdyc bgr
CLC vbgc 0 1p

.save v(vbgd) v(vbga) v(vbgc) v(vdda) i(VDDD)

.control
* ---- operating point at the corner (plot op1) ----
op
let vop = v(vbgd)
let vopa = v(vbga)
let vopc = v(vbgc)
let iop = -i(VDDD)
* ---- temperature sweep at vdd, -40..125 C in 1 C steps: 27 C is point 67 (plot dc1) ----
dc temp -40 125 1
let nt = length(v(vbgd))
let v27 = v(vbgd)[67]
let vbg_temp_pct = 100*vecmax(abs(v(vbgd) - v27))/v27
let vbg_tmin = v(vbgd)[0]
let vbg_tmax = v(vbgd)[nt - 1]
* the records for the datasheet's plots (scripts/plots.py bgr)
set wr_singlescale
set wr_vecnames
wrdata bgr_temp.dat v(vbgd)
* ---- supply sweep 4.5..5.5 V at the corner's temperature (plot dc2) ----
dc VDDD 4.5 5.5 0.1
let ns = length(v(vbgd))
let vbg_supply_pct = 100*abs(v(vbgd)[ns - 1] - v(vbgd)[0])/op1.vop
* ---- start-up transients (plot tran1) ----
tran 10n 1.1m 0 50n
let npts = length(time)
let outd = abs(v(vbgd) - op1.vop) gt 0.01*op1.vop
let outa = abs(v(vbga) - op1.vopa) gt 0.01*op1.vopa
let outc = abs(v(vbgc) - op1.vopc) gt 0.01*op1.vopc
let td = vecmax(outd*time)
let ta = vecmax(outa*time) - 10e-6
let tc = vecmax(outc*time) - 1e-3
let endd = v(vbgd)[npts - 1]
let idd_end = -i(VDDD)[npts - 1]
let vbg_peak_v = max(vecmax(v(vbgd)), vecmax(v(vbga)))
wrdata bgr_start.dat v(vbgd) v(vbga) v(vdda)
let ok = 1
if abs(dc1.nt - 166) gt 0.5
  echo "bgr bench: the temperature sweep does not have its 166 points"
  let ok = 0
end
if abs(dc2.ns - 11) gt 0.5
  echo "bgr bench: the supply sweep does not have its 11 points"
  let ok = 0
end
if outd[npts - 1] gt 0.5
  echo "bgr bench: case D (zero-current state) did not start"
  let ok = 0
end
if outa[npts - 1] gt 0.5
  echo "bgr bench: case A (10 us ramp) did not start"
  let ok = 0
end
if outc[npts - 1] gt 0.5
  echo "bgr bench: case C (1 ms ramp) did not start"
  let ok = 0
end
if abs(endd - op1.vop) gt 1e-3*op1.vop
  echo "bgr bench: the operating point's VBG is not where the transient settles"
  let ok = 0
end
if abs(idd_end - op1.iop) gt 1e-3*op1.iop
  echo "bgr bench: the operating point's supply current is not the transient's"
  let ok = 0
end
if ok gt 0.5
  let startup_zero_us = 1e6*td
  let startup_ramp_us = 1e6*max(0, ta)
  let startup_slow_us = 1e6*max(0, tc)
  let startup_us = max(startup_zero_us, max(startup_ramp_us, startup_slow_us))
  let vbg_v = op1.vop
  let ivdd_ua = 1e6*op1.iop
  let ivdd_end_ua = 1e6*idd_end
  let vbg_temp_pct = dc1.vbg_temp_pct
  let vbg_tmin = dc1.vbg_tmin
  let vbg_tmax = dc1.vbg_tmax
  let vbg_supply_pct = dc2.vbg_supply_pct
  print vbg_v ivdd_ua vbg_temp_pct vbg_tmin vbg_tmax vbg_supply_pct startup_us startup_zero_us startup_ramp_us startup_slow_us ivdd_end_ua vbg_peak_v
end
.endc
.end
