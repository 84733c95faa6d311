hbridge bench: switch resistance, gate-level dead time, and EN falling at several phases (DR7)
* Two hbridge halves drive 8 ohm + 40 uH in bridge-tied load. INA of half A is a 250 kHz 50 %
* 0/{vdd} pulse through 50 ohm with 1 ns edges (a pwmcmp output); half B gets its complement.
* Copy 2, before its EN falls: dead_ns_min/max from half A's gates (pfet gate PG crossing PVDD-1 V,
*         nfet gate NG crossing 1 V, at both output edges); ron_ohm from a DC operating point
*         (A high, B low: the load carries ~0.6 A) as the worse of (PVDD-OUTA)/I and OUTB/I.
* Copies 2-4: EN falls 1 ns after half A's output rising edge, in mid-pulse, and 3 ns after INA rises
*         (inside the dead time); ipeak_en_a is the largest PVDD current in the 200 ns after EN falls,
*         iload_en_a the largest load current there (DR7: ipeak <= iload + 10 %).

.param tper = 4u
.param ton = {tper/2 - 1n}

* ---- DC operating point copy for Ron ----
VP0 pv0 0 {vdd}
VE0 en0 0 {vdd}
VH0 hi0 0 {vdd}
XA0 pv0 0 hi0 0 0 en0 oa0 hbridge
XB0 pv0 0 0 0 0 en0 ob0 hbridge
RL0 oa0 ml0 8
LL0 ml0 ob0 40u

* ---- stimulus shared by the switching copies: INA rises at 1 us, 5 us, 9 us ----
VIA ia 0 pulse(0 {vdd} 1u 1n 1n {ton} {tper})
VIB ib 0 pulse({vdd} 0 1u 1n 1n {ton} {tper})
RIA ia ina 50
RIB ib inb 50

* ---- copy 2: EN falls 1 ns after A's output edge (INA rises at 9 us; output edge ~+15 ns) ----
VP2 pv2 0 {vdd}
VE2 en2 0 pwl(0 {vdd} 9.016u {vdd} 9.017u 0)
XA2 pv2 0 ina 0 0 en2 oa2 hbridge
XB2 pv2 0 inb 0 0 en2 ob2 hbridge
RL2 oa2 ml2 8
LL2 ml2 ob2 40u

* ---- copy 3: EN falls in mid-pulse ----
VP3 pv3 0 {vdd}
VE3 en3 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
XA3 pv3 0 ina 0 0 en3 oa3 hbridge
XB3 pv3 0 inb 0 0 en3 ob3 hbridge
RL3 oa3 ml3 8
LL3 ml3 ob3 40u

* ---- copy 4: EN falls 3 ns after INA rises (inside the dead time) ----
VP4 pv4 0 {vdd}
VE4 en4 0 pwl(0 {vdd} 9.003u {vdd} 9.004u 0)
XA4 pv4 0 ina 0 0 en4 oa4 hbridge
XB4 pv4 0 inb 0 0 en4 ob4 hbridge
RL4 oa4 ml4 8
LL4 ml4 ob4 40u

.save v(oa0) v(ob0) v(pv0) i(VP0) i(LL0) v(xa2.pg) v(xa2.ng) v(pv2)
.save i(VP2) i(VP3) i(VP4) i(LL2) i(LL3) i(LL4) v(oa2) v(oa3) v(oa4) v(en2)

.control
op
let il = abs(i(LL0))
let rhs = (v(pv0) - v(oa0))/il
let rls = v(ob0)/il
let ron = (rhs + rls + abs(rhs - rls))/2
echo "ron_ohm = $&ron"
echo "ron_hs_ohm = $&rhs"
echo "ron_ls_ohm = $&rls"
echo "iload_dc_a = $&il"
tran 0.2n 10.3u 0 0.2n
let pgt = v(xa2.pg) - (v(pv2) - 1)
let ngt = v(xa2.ng) - 1
* output rising (INA rises at 5 us): nfet gate falls through 1 V, then pfet gate falls through PVDD-1 V
meas tran tngf when ngt=0 fall=1 from=4.99u
meas tran tpgf when pgt=0 fall=1 from=4.99u
* output falling (INA falls at 7 us): pfet gate rises through PVDD-1 V, then nfet gate rises through 1 V
meas tran tpgr when pgt=0 rise=1 from=6.99u
meas tran tngr when ngt=0 rise=1 from=6.99u
let dr = 1e9*(tpgf - tngf)
let df = 1e9*(tngr - tpgr)
let dmin = (dr + df - abs(dr - df))/2
let dmax = (dr + df + abs(dr - df))/2
echo "dead_ns_min = $&dmin"
echo "dead_ns_max = $&dmax"
echo "dead_rise_ns = $&dr"
echo "dead_fall_ns = $&df"
meas tran ip2 max i(VP2) from=9.017u to=9.217u
meas tran ip2n min i(VP2) from=9.017u to=9.217u
meas tran ip3 max i(VP3) from=10.001u to=10.201u
meas tran ip3n min i(VP3) from=10.001u to=10.201u
meas tran ip4 max i(VP4) from=9.004u to=9.204u
meas tran ip4n min i(VP4) from=9.004u to=9.204u
meas tran il2 max i(LL2) from=9.017u to=9.217u
meas tran il2n min i(LL2) from=9.017u to=9.217u
meas tran il3 max i(LL3) from=10.001u to=10.201u
meas tran il3n min i(LL3) from=10.001u to=10.201u
meas tran il4 max i(LL4) from=9.004u to=9.204u
meas tran il4n min i(LL4) from=9.004u to=9.204u
* supply current out of PVDD is -i(VPk); magnitudes, worst of the three phases
let p2 = (abs(ip2) + abs(ip2n) + abs(abs(ip2) - abs(ip2n)))/2
let p3 = (abs(ip3) + abs(ip3n) + abs(abs(ip3) - abs(ip3n)))/2
let p4 = (abs(ip4) + abs(ip4n) + abs(abs(ip4) - abs(ip4n)))/2
let l2 = (abs(il2) + abs(il2n) + abs(abs(il2) - abs(il2n)))/2
let l3 = (abs(il3) + abs(il3n) + abs(abs(il3) - abs(il3n)))/2
let l4 = (abs(il4) + abs(il4n) + abs(abs(il4) - abs(il4n)))/2
let r2 = p2/l2
let r3 = p3/l3
let r4 = p4/l4
let p23 = (p2 + p3 + abs(p2 - p3))/2
let ipk = (p23 + p4 + abs(p23 - p4))/2
let r23 = (r2 + r3 + abs(r2 - r3))/2
let rpk = (r23 + r4 + abs(r23 - r4))/2
echo "ipeak_en_a = $&ipk"
echo "ipeak_over_iload = $&rpk"
echo "ipeak_en1ns_a = $&p2"
echo "iload_en1ns_a = $&l2"
echo "ipeak_enmid_a = $&p3"
echo "iload_enmid_a = $&l3"
echo "ipeak_endead_a = $&p4"
echo "iload_endead_a = $&l4"
.endc
.end
