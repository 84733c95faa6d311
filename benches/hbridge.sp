hbridge bench: switch resistance, dead time, EN low, EN falling at several phases (DR7), excursion and device voltages
* Two hbridge halves, A and B, drive the speaker (8 ohm + 40 uH) in bridge-tied load. INA of A and
* INA of B come from bench sources through 50 ohm with 1 ns edges (a pwmcmp output), complementary;
* SEL low; EN through 50 ohm. Each half's PVDD pin has its own 0 V sensor (VPA, VPB).
* VLB, a bench source in series with the speaker, sets the speaker's current at each run's operating
* point (it plays the signal's low-frequency part): the inductor carries it through the few tens of
* ns that a run looks at. Every transient is short and starts from its own operating point, so the
* load current at an edge is the one set there.
* Runs (the control section):
*   1. EN low, VLB = 0: operating point, then 10 ms (nothing switches): en_low_op_v and
*      en_low_10ms_v, the larger |V| of the two outputs, and en_low_v the worse of the two (R2-5:
*      both held at PGND with the bias block off; the dead-time current is the cell's own).
*   2. EN high, A high, B low, VLB = 0 (about 0.5-0.65 A): ron_hs_ohm = (PVDD - OUTA)/I,
*      ron_ls_ohm = OUTB/I, ron_ohm the worse. vgh_v, vgl_v: half A's gate-drive rails there (VREF
*      from the bandgap: Vc = 5.07-5.10 V; at 4.5-5.0 V they sit at PVDD and PGND).
*   3. Normal edges, k = 1..6: from A high (INA falls at 20 ns; k odd) and from A low (INA rises at
*      20 ns; k even), at a speaker current of +0.4 A (out of A into B; k = 1, 2), 0 (3, 4) and
*      -0.4 A (5, 6): six runs of 100 ns.
*      dead_ns_min/max over both halves and all six edges (dead_a_ns_k, dead_b_ns_k): power-gate
*      non-overlap, from the pfet gate crossing PVDD - 1 V to the nfet gate crossing 1 V, and from
*      the nfet gate crossing 1 V to the pfet gate crossing PVDD - 1 V.
*      Excursion: exc_above_v (an output above PVDD), exc_below_v (below PGND), the worse of the
*      two halves (per half: exc_above_a_v ...): in the dead time the load current flows in the
*      switches' body diodes and the off switch's reverse channel.
*      Power-switch terminal voltages over all six runs and both halves, against the kit's
*      documented operating range for g5v0d10v5 (skywater-pdk documentation, rules/device-details/
*      nfet_g5v0d10v5 and pfet_g5v0d10v5: |VDS| 0-11.0 V, |VGS| 0-5.5 V, |VBS| 0-5.5 V; the model
*      files under $PDK_ROOT carry no limits for these devices). Drain side (11 V): |VDS| (also the
*      drain-body junction's reverse bias: the body is on the source), and VGD with the gate off
*      (vgd_n_off: OUT - NG; vgd_p_off: PG - OUT): drain_use_pct = 100 x the worst / 11 V. Gate
*      oxide (5.5 V): |VGS|, and the gate against the drain end where the drain acts as the source
*      (reverse conduction with the gate on; vgd_n_on: NG - OUT, vgd_p_on: OUT - PG): gate_max_v.
*      The junctions' forward bias is the excursion.
*      vgh_over_v, vgl_under_v: the gate-drive rails beyond their operating point in these runs (VGH
*      above it, VGL below it; either half): the direction that adds to the gates' voltage.
*      shoot_through_a: the largest current that flows from PVDD through both power channels at once,
*      either half: min(pfet channel current, nfet channel current) while OUT lies between PGND and
*      PVDD (only then does each channel conduct from its rail's side; ngspice's @m[id] is the
*      channel current's magnitude, summed over the m fingers, and outside the rails the two
*      channels carry the load current the same way, into or out of OUT).
*   4. EN falling (DR7), speaker current +0.4 A: k = 1 in mid-pulse (A high), 2: 1 ns after A's
*      output rising edge, 3: in the middle of that edge's dead time (both times from the normal
*      rising run k = 2). en_ipeak_ratio: the largest ratio of half A's peak PVDD current in the
*      80 ns after EN falls to the peak of a normal edge at the same load current: the normal
*      falling edge from the same operating point (k = 1 of runs 3), and for cases 2 and 3 the normal
*      rising run's own peak over the same window if that is larger (the edge that has just
*      happened). en_shoot_through_a: the overlap current of these runs.
* Steps: 0.2 ns largest in the edge runs (the excursion asks for 1 ns or finer). At tt, against
* 0.1 ns, the dead times move 0.07 ns at most and the excursions 0.011 V; at 1 ns the excursions
* stay within 0.01 V but the dead times move up to 1.3 ns.

VP pv 0 {vdd}
* VREF: the gate-drive rails' reference, the bandgap as in the top cell, on its own copy of the
* supply (the PVDD sensors read the halves alone)
VR vr 0 {vdd}
XR vr 0 vref rdy bgr
VPA pv pva 0
VPB pv pvb 0
VEN ens 0 pwl(0 {vdd} 1 {vdd})
REN ens en 50
VIA ia 0 pwl(0 {vdd} 1 {vdd})
RIA ia ina 50
VIB ib 0 pwl(0 0 1 0)
RIB ib inb 50
XA pva 0 ina 0 0 en vref oa hbridge
XB pvb 0 inb 0 0 en vref ob hbridge
RL oa ml 8
LL ml mb 40u
VLB mb ob pwl(0 0 1 0)

.save v(pv) v(pva) v(pvb) v(oa) v(ob) v(en) v(ina) i(VPA) i(VPB) i(VLB)
+ v(xa.pg) v(xa.ng) v(xb.pg) v(xb.ng) v(xa.vgh) v(xa.vgl) v(xb.vgh) v(xb.vgl)
+ @m.xa.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xa.xmpn.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xb.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xmpn.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set noaskquit
* Vectors that outlive a run sit in the const plot (a run's own plot goes with `destroy`).
setplot const
let vd = 0
let rsum = 0
let dmin = 1000
let dmax = 0
let xaa = -10
let xab = -10
let xba = -10
let xbe = -10
let st = 0
let vdsn = 0
let vgsn = 0
let vgdn = 0
let vdsp = 0
let vgsp = 0
let vgdp = 0
let vgon = 0
let vgop = 0
let enl = 0
let ilk = 0
let tout = 0
let tmid = 0
let pfall = 0
let pref1 = 0
let pref2 = 0
let rmax = 0
let sten = 0
let vlb = 0
let ten = 0
let pref = 0
let vgh0a = 0
let vgl0a = 0
let vgh0b = 0
let vgl0b = 0
let ghov = -10
let glun = -10

* ======== 1. EN low, VLB = 0 ========
alter @ven[pwl] = [ 0 0 1 0 ]
op
let const.vd = v(pv)
let e1 = abs(v(oa))
let e2 = abs(v(ob))
let e12 = (e1 + e2 + abs(e1 - e2))/2
echo "en_low_op_v = $&e12"
let const.enl = e12
destroy
tran 10u 10m 0 200u
meas tran oamx max v(oa)
meas tran oamn min v(oa)
meas tran obmx max v(ob)
meas tran obmn min v(ob)
let e1 = (abs(oamx) + abs(oamn) + abs(abs(oamx) - abs(oamn)))/2
let e2 = (abs(obmx) + abs(obmn) + abs(abs(obmx) - abs(obmn)))/2
let e12 = (e1 + e2 + abs(e1 - e2))/2
echo "en_low_10ms_v = $&e12"
let e3 = (enl + e12 + abs(enl - e12))/2
echo "en_low_v = $&e3"
destroy

* ======== 2. Ron: EN high, A high, B low, VLB = 0 ========
alter @ven[pwl] = [ 0 $&vd 1 $&vd ]
alter @via[pwl] = [ 0 $&vd 1 $&vd ]
alter @vib[pwl] = [ 0 0 1 0 ]
op
let il = abs(i(vlb))
let rhs = (v(pv) - v(oa))/il
let rls = v(ob)/il
let ron = (rhs + rls + abs(rhs - rls))/2
echo "ron_ohm = $&ron"
echo "ron_hs_ohm = $&rhs"
echo "ron_ls_ohm = $&rls"
echo "iload_ron_a = $&il"
* the gate-drive rails' operating point (half A), and both halves' for the edge runs below
echo "vgh_v = $&v(xa.vgh)"
echo "vgl_v = $&v(xa.vgl)"
let const.vgh0a = v(xa.vgh)
let const.vgl0a = v(xa.vgl)
let const.vgh0b = v(xb.vgh)
let const.vgl0b = v(xb.vgl)
let const.rsum = 8 + rhs + rls
destroy

* ======== 3. normal edges: k = 1..6: +0.4 A fall, +0.4 A rise, 0 fall, 0 rise, -0.4 A fall, -0.4 A rise ========
foreach k 1 2 3 4 5 6
  let ia0 = 0.4
  if $k > 2
    let ia0 = 0
  end
  if $k > 4
    let ia0 = -0.4
  end
  let kk = $k
  let odd = kk - 2*floor(kk/2)
  if odd > 0.5
    let const.vlb = vd - ia0*rsum
    alter @via[pwl] = [ 0 $&vd 20n $&vd 21n 0 ]
    alter @vib[pwl] = [ 0 0 20n 0 21n $&vd ]
  else
    let const.vlb = -vd - ia0*rsum
    alter @via[pwl] = [ 0 0 20n 0 21n $&vd ]
    alter @vib[pwl] = [ 0 $&vd 20n $&vd 21n 0 ]
  end
  alter @vlb[pwl] = [ 0 $&vlb 1 $&vlb ]
  tran 0.05n 100n 0 0.2n
  let pga = v(xa.pg) - v(pva) + 1
  let nga = v(xa.ng) - 1
  let pgb = v(xb.pg) - v(pvb) + 1
  let ngb = v(xb.ng) - 1
  meas tran ilt find i(vlb) at=20n
  if odd > 0.5
    meas tran t1 when pga=0 rise=1 from=20n
    meas tran t2 when nga=0 rise=1 from=20n
    meas tran t3 when ngb=0 fall=1 from=20n
    meas tran t4 when pgb=0 fall=1 from=20n
  else
    meas tran t1 when nga=0 fall=1 from=20n
    meas tran t2 when pga=0 fall=1 from=20n
    meas tran t3 when pgb=0 rise=1 from=20n
    meas tran t4 when ngb=0 rise=1 from=20n
  end
  let da = 1e9*(t2 - t1)
  let db = 1e9*(t4 - t3)
  echo "dead_a_ns_$k = $&da"
  echo "dead_b_ns_$k = $&db"
  echo "iload_a_$k = $&ilt"
  let const.dmin = (dmin + da - abs(dmin - da))/2
  let const.dmin = (dmin + db - abs(dmin - db))/2
  let const.dmax = (dmax + da + abs(dmax - da))/2
  let const.dmax = (dmax + db + abs(dmax - db))/2
  * excursions beyond the rails
  let q1 = v(oa) - v(pva)
  let q2 = v(ob) - v(pvb)
  let q3 = -v(oa)
  let q4 = -v(ob)
  meas tran m1 max q1
  meas tran m2 max q3
  meas tran m3 max q2
  meas tran m4 max q4
  let const.xaa = (xaa + m1 + abs(xaa - m1))/2
  let const.xab = (xab + m2 + abs(xab - m2))/2
  let const.xba = (xba + m3 + abs(xba - m3))/2
  let const.xbe = (xbe + m4 + abs(xbe - m4))/2
  * overlap current: pfet channel current into OUT and nfet channel current out of OUT, both > 0
  let ipa = @m.xa.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let ina = @m.xa.xmpn.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ipb = @m.xb.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let inb = @m.xb.xmpn.msky130_fd_pr__nfet_g5v0d10v5[id]
  let sta = (ipa + ina - abs(ipa - ina))/2*(v(oa) gt 0)*(v(oa) lt v(pva))
  let stb = (ipb + inb - abs(ipb - inb))/2*(v(ob) gt 0)*(v(ob) lt v(pvb))
  meas tran s1 max sta
  meas tran s2 max stb
  let const.st = (st + s1 + abs(st - s1))/2
  let const.st = (st + s2 + abs(st - s2))/2
  * device voltages, both halves
  let q1 = abs(v(oa))
  let q2 = abs(v(ob))
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vdsn = (vdsn + m5 + abs(vdsn - m5))/2
  let const.vdsn = (vdsn + m6 + abs(vdsn - m6))/2
  let q1 = abs(v(xa.ng))
  let q2 = abs(v(xb.ng))
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgsn = (vgsn + m5 + abs(vgsn - m5))/2
  let const.vgsn = (vgsn + m6 + abs(vgsn - m6))/2
  let q1 = v(oa) - v(xa.ng)
  let q2 = v(ob) - v(xb.ng)
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgdn = (vgdn + m5 + abs(vgdn - m5))/2
  let const.vgdn = (vgdn + m6 + abs(vgdn - m6))/2
  let q1 = abs(v(oa) - v(pva))
  let q2 = abs(v(ob) - v(pvb))
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vdsp = (vdsp + m5 + abs(vdsp - m5))/2
  let const.vdsp = (vdsp + m6 + abs(vdsp - m6))/2
  let q1 = abs(v(xa.pg) - v(pva))
  let q2 = abs(v(xb.pg) - v(pvb))
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgsp = (vgsp + m5 + abs(vgsp - m5))/2
  let const.vgsp = (vgsp + m6 + abs(vgsp - m6))/2
  let q1 = v(xa.pg) - v(oa)
  let q2 = v(xb.pg) - v(ob)
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgdp = (vgdp + m5 + abs(vgdp - m5))/2
  let const.vgdp = (vgdp + m6 + abs(vgdp - m6))/2
  * the gate above the drain end (nfet) or below it (pfet): the drain acting as source
  let q1 = v(xa.ng) - v(oa)
  let q2 = v(xb.ng) - v(ob)
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgon = (vgon + m5 + abs(vgon - m5))/2
  let const.vgon = (vgon + m6 + abs(vgon - m6))/2
  let q1 = v(oa) - v(xa.pg)
  let q2 = v(ob) - v(xb.pg)
  meas tran m5 max q1
  meas tran m6 max q2
  let const.vgop = (vgop + m5 + abs(vgop - m5))/2
  let const.vgop = (vgop + m6 + abs(vgop - m6))/2
  * the rails beyond their operating point (Vc near 5.5 V, the supply rail below it): VGH above,
  * VGL below, either half
  meas tran m5 max v(xa.vgh)
  meas tran m6 max v(xb.vgh)
  let q1 = m5 - vgh0a
  let q2 = m6 - vgh0b
  let const.ghov = (ghov + q1 + abs(ghov - q1))/2
  let const.ghov = (ghov + q2 + abs(ghov - q2))/2
  meas tran m5 min v(xa.vgl)
  meas tran m6 min v(xb.vgl)
  let q1 = vgl0a - m5
  let q2 = vgl0b - m6
  let const.glun = (glun + q1 + abs(glun - q1))/2
  let const.glun = (glun + q2 + abs(glun - q2))/2
  * DR7 references at +0.4 A: half A's PVDD current
  if $k = 1
    let const.ilk = ilt
    meas tran pf max i(vpa) from=20n to=100n
    let const.pfall = pf
  end
  if $k = 2
    let ox = v(oa) - vd/2
    meas tran tx when ox=0 rise=1 from=20n
    let const.tout = tx + 1n
    let const.tmid = (t1 + t2)/2
    let te1 = tout + 79n
    let te2 = tmid + 79n
    meas tran pr1 max i(vpa) from=$&tout to=$&te1
    meas tran pr2 max i(vpa) from=$&tmid to=$&te2
    let const.pref1 = pr1
    let const.pref2 = pr2
  end
  destroy
end
echo "dead_ns_min = $&dmin"
echo "dead_ns_max = $&dmax"
echo "exc_above_a_v = $&xaa"
echo "exc_below_a_v = $&xab"
echo "exc_above_b_v = $&xba"
echo "exc_below_b_v = $&xbe"
let x1 = (xaa + xba + abs(xaa - xba))/2
let x2 = (xab + xbe + abs(xab - xbe))/2
echo "exc_above_v = $&x1"
echo "exc_below_v = $&x2"
echo "shoot_through_a = $&st"
echo "vds_n_max_v = $&vdsn"
echo "vds_p_max_v = $&vdsp"
echo "vgd_n_off_max_v = $&vgdn"
echo "vgd_p_off_max_v = $&vgdp"
echo "vgs_n_max_v = $&vgsn"
echo "vgs_p_max_v = $&vgsp"
echo "vgd_n_on_max_v = $&vgon"
echo "vgd_p_on_max_v = $&vgop"
let u1 = (vdsn + vdsp + abs(vdsn - vdsp))/2
let u2 = (vgdn + vgdp + abs(vgdn - vgdp))/2
let u3 = 100*(u1 + u2 + abs(u1 - u2))/2/11
echo "drain_use_pct = $&u3"
let g1 = (vgsn + vgsp + abs(vgsn - vgsp))/2
let g2 = (vgon + vgop + abs(vgon - vgop))/2
let g3 = (g1 + g2 + abs(g1 - g2))/2
echo "gate_max_v = $&g3"
echo "ipeak_fall_a = $&pfall"
echo "vgh_over_v = $&ghov"
echo "vgl_under_v = $&glun"

* ======== 4. EN falling at +0.4 A: k = 1 mid-pulse, 2: 1 ns after A's output edge, 3: in its dead time ========
foreach k 1 2 3
  if $k = 1
    let const.vlb = vd - 0.4*rsum
    alter @via[pwl] = [ 0 $&vd 1 $&vd ]
    alter @vib[pwl] = [ 0 0 1 0 ]
    let const.ten = 20n
    let const.pref = pfall
  else
    let const.vlb = -vd - 0.4*rsum
    alter @via[pwl] = [ 0 0 20n 0 21n $&vd ]
    alter @vib[pwl] = [ 0 $&vd 20n $&vd 21n 0 ]
    let const.ten = tout
    let const.pref = (pfall + pref1 + abs(pfall - pref1))/2
  end
  if $k = 3
    let const.ten = tmid
    let const.pref = (pfall + pref2 + abs(pfall - pref2))/2
  end
  let ten1 = ten + 1n
  let tend = ten + 80n
  alter @vlb[pwl] = [ 0 $&vlb 1 $&vlb ]
  alter @ven[pwl] = [ 0 $&vd $&ten $&vd $&ten1 0 ]
  tran 0.05n $&tend 0 0.2n
  meas tran pk max i(vpa) from=$&ten to=$&tend
  meas tran ie find i(vlb) at=$&ten
  let ipa = @m.xa.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let ina = @m.xa.xmpn.msky130_fd_pr__nfet_g5v0d10v5[id]
  let sta = (ipa + ina - abs(ipa - ina))/2*(v(oa) gt 0)*(v(oa) lt v(pva))
  meas tran s1 max sta
  let tend1 = tend - 1n
  meas tran oend find v(oa) at=$&tend1
  let r = pk/pref
  echo "en_ratio_$k = $&r"
  echo "en_ipeak_a_$k = $&pk"
  echo "en_iref_a_$k = $&pref"
  echo "en_iload_a_$k = $&ie"
  echo "en_outa_end_v_$k = $&oend"
  let const.rmax = (rmax + r + abs(rmax - r))/2
  let const.sten = (sten + s1 + abs(sten - s1))/2
  destroy
end
echo "en_ipeak_ratio = $&rmax"
echo "en_shoot_through_a = $&sten"
.endc
.end
