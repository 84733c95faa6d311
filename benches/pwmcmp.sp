pwmcmp bench: propagation delay at 20 mV overdrive at both ends of the input range
* INN sits at VCMX = VH -+ 1.2 V (VH = vdd/2); INP steps from VCMX - 200 mV to VCMX + 20 mV, then
* from VCMX + 200 mV to VCMX - 20 mV (1 ns edges through 50 ohm): each edge ends at 20 mV overdrive. Delay from INP crossing INN to OUT
* crossing VDD/2. Load: the hbridge mux input, about 50 fF with wiring.
* Figures: delay_ns (worst of rise and fall at both common modes), delay_lo_ns, delay_hi_ns,
* icc_ua (supply current of one comparator, average over the run).

VDD vdd 0 {vdd}
.param vlo = {vdd/2 - 1.2}
.param vhi = {vdd/2 + 1.2}
.param vod = 0.02
.param vbig = 0.2

* low common mode
IB1 vdd ib1 10u
VN1 inn1 0 {vlo}
VP1 inp1s 0 pwl(0 {vlo-vbig} 200n {vlo-vbig} 201n {vlo+vod} 500n {vlo+vod} 501n {vlo+vbig} 700n {vlo+vbig} 701n {vlo-vod} 1.2u {vlo-vod})
RP1 inp1s inp1 50
X1 vdd 0 ib1 inp1 inn1 out1 pwmcmp
CL1 out1 0 50f

* high common mode (own supply source to read one comparator's current)
VDD2 vdd2 0 {vdd}
IB2 vdd2 ib2 10u
VN2 inn2 0 {vhi}
VP2 inp2s 0 pwl(0 {vhi-vbig} 200n {vhi-vbig} 201n {vhi+vod} 500n {vhi+vod} 501n {vhi+vbig} 700n {vhi+vbig} 701n {vhi-vod} 1.2u {vhi-vod})
RP2 inp2s inp2 50
X2 vdd2 0 ib2 inp2 inn2 out2 pwmcmp
CL2 out2 0 50f

* VDD/2 reference for the output threshold
VHALF hv 0 {vdd/2}

.control
tran 0.1n 1.2u
let d1 = v(inp1) - v(inn1)
let o1 = v(out1) - v(hv)
let d2 = v(inp2) - v(inn2)
let o2 = v(out2) - v(hv)
meas tran tr1 trig d1 val=0 rise=1 targ o1 val=0 rise=1
meas tran tf1 trig d1 val=0 fall=1 targ o1 val=0 fall=1
meas tran tr2 trig d2 val=0 rise=1 targ o2 val=0 rise=1
meas tran tf2 trig d2 val=0 fall=1 targ o2 val=0 fall=1
meas tran i2 avg i(VDD2) from=0 to=1.2u
* max(a, b) = (a + b + |a - b|)/2
let dlo = 1e9*(tr1 + tf1 + abs(tr1 - tf1))/2
let dhi = 1e9*(tr2 + tf2 + abs(tr2 - tf2))/2
let dw = (dlo + dhi + abs(dlo - dhi))/2
let icc = -1e6*i2
echo "delay_ns = $&dw"
echo "delay_lo_ns = $&dlo"
echo "delay_hi_ns = $&dhi"
echo "icc_ua = $&icc"
.endc
.end
