model bench, trigen: the triangle's amplitude and mean
* trigen with IB = 10 uA, VH from the vcm block's unbypassed tap, the 5 V clock (0/VDD, 250 kHz,
* 50 %, 2 ns edges through 50 ohm), two comparator inputs (2 x 150 fF) as load. At the operating
* point (the clock at VDD/2, as the trigen bench takes it) TRI sits on VH; the clock's first high phase lasts 1 us, half the others, so TRI
* starts centred on VH (VH to the trough, then whole ramps) and the servo has nothing to learn at
* 50 % (from a whole first phase the mean starts 1 V low and takes about 100 us). It runs 12 carrier
* periods; benches/model.py reads the last 5 (29-49 us): peak-to-peak and mean of TRI - VH.
* Writes model_trigen.dat: time, TRI - VH, VDD (V).
* 100 mV of 20 kHz on VDD from 50 us (psrr's ripple)
VDD vdd 0 dc {vdd} sin({vdd} 0.1 20k 50u)
IB vdd ib 10u
XV vdd 0 vcmx vh vcm
CVCM vcmx 0 1u
* the clock, as lsup gives it, swings 0..VDD (VDD with its ripple): a 0..1 pattern times v(vdd). The
* pattern is three sources in series: 1/2 until 1 us (the operating point: no ramp current), one
* 1 us high phase from 1 us, then the 250 kHz clock from 4 us
VCK0 ck0 0 pwl(0 0.5 1u 0.5 1.002u 0)
VCK1 ck1 ck0 pulse(0 1 1u 2n 2n {1u-2n} 1)
VCK2 ckn ck1 pulse(0 1 4u 2n 2n {2u-2n} 4u)
BCK cks 0 V = v(vdd)*v(ckn)
RCK cks ck 50
X1 vdd 0 ib ck vh tri trigen
CL tri 0 300f
* at ss_cold, under signoff's ngspice settings (one thread, HSPICE behaviour), the operating point
* failed in gmin and source stepping: the servo's integral state VI has no DC path but the servo
* loop. With TRI, VH, the summing node S, the servo's F, N and VI guessed at VDD/2 (where they
* settle at 50 % duty) it converges at once (the cell's schematic names)
.nodeset v(tri)={vdd/2} v(vh)={vdd/2} v(x1.s)={vdd/2} v(x1.xcore.vi)={vdd/2} v(x1.xcore.n)={vdd/2} v(x1.xcore.f)={vdd/2}
.control
tran 5n 166u 0 20n
let u = v(tri) - v(vh)
set wr_singlescale
set wr_vecnames
wrdata model_trigen.dat u v(vdd)
.endc
.end
