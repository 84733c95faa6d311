hbwidth bench: the two bridge halves' output pulse-width difference under mismatch (R2-2)
* As in CAL and MUTED: the top cell's two halves take their input from one net (the P-side
* pwmcmp output, here a bench pulse through 50 ohm with 1 ns edges), SEL low, EN high (through
* 50 ohm), and drive the speaker (8 ohm + 40 uH) in phase, so the load carries no current. Each
* half's output pulse width is taken between its rising and falling crossings of PVDD/2; the loop
* keeps the difference as output offset in RUN (architecture, "Offset under mismatch").
* width_diff_ns = width(A) - width(B), signed: the row takes 3 sigma over 20 fixed mismatch seeds.
* The input pulse is 100 ns wide (the edges and the delay nodes settle well within it; the carrier's
* 2 us half period adds nothing but time). Largest step 0.05 ns: crossing times agree within 2 ps
* with 0.025 ns (design notes, "Session 3: hbridge").
VP pv 0 {vdd}
* VREF: the gate-drive rails' reference, the bandgap as in the top cell, on its own copy of the
* supply (the PVDD sensors read the halves alone)
VR vr 0 {vdd}
XR vr 0 vref rdy bgr
VEN ens 0 {vdd}
REN ens en 50
VIN is 0 pwl(0 0 10n 0 11n {vdd} 111n {vdd} 112n 0)
RIN is in 50
XA pv 0 in 0 0 en vref oa hbridge
XB pv 0 in 0 0 en vref ob hbridge
RL oa ml 8
LL ml ob 40u
.save v(pv) v(oa) v(ob) v(in)
.control
tran 0.01n 170n 0 0.05n
let ha = v(oa) - v(pv)/2
let hb = v(ob) - v(pv)/2
meas tran tra when ha=0 rise=1
meas tran tfa when ha=0 fall=1
meas tran trb when hb=0 rise=1
meas tran tfb when hb=0 fall=1
let wa = 1e9*(tfa - tra)
let wb = 1e9*(tfb - trb)
let dw = wa - wb
let dr = 1e9*(tra - trb)
let df = 1e9*(tfa - tfb)
echo "width_diff_ns = $&dw"
echo "width_a_ns = $&wa"
echo "rise_diff_ns = $&dr"
echo "fall_diff_ns = $&df"
.endc
.end
