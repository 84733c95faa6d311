trimdac bench: the 8-bit trim DAC alone into two nodes held at 2.5 V
* Fixture: IB = 10 uA from a bench current source; IOP and ION held at 2.5 V (int1's summing nodes);
* bits from bench sources that decode a swept code voltage (0..255); HALF from a bench source.
* Figures: dac_fs_ua (differential span, code 0 to 255), dac_lsb_na (mean step), dac_zero_lsb (difference
* at code 128, HALF low), dac_half_lsb (change when HALF rises, in LSB), dac_step_max_lsb and
* dac_step_min_lsb (largest and smallest step between adjacent codes), dac_cm_ua (largest common-mode
* output current, (I(IOP)+I(ION))/2, over all codes), dac_idd_ua (VDD current at code 128).
* Currents are those delivered into the held nodes (positive into the summing node).
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Viop iop 0 2.5
Vion ion 0 2.5
Vcode code 0 0
Vhalf half 0 0
* bit k of the code: {vdd} when floor(code/2^k) is odd (0.25 offset keeps floor() away from the edges)
Bb0 b0 0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bb1 b1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bb2 b2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bb3 b3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bb4 b4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bb5 b5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Bb6 b6 0 V = {vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
Bb7 b7 0 V = {vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
XDAC vdd 0 ib b0 b1 b2 b3 b4 b5 b6 b7 half iop ion trimdac
.control
dc vcode 0 255 1
* current delivered into a held node = current into the source's + terminal
let ip = i(viop)
let in = i(vion)
let idiff = ip - in
let icm = (ip + in)/2
let span = idiff[255] - idiff[0]
let lsb = span/255
let steps = (idiff[1,255] - idiff[0,254])/lsb
let zero = idiff[128]/lsb
let stepmax = vecmax(steps)
let stepmin = vecmin(steps)
let cmmax = vecmax(abs(icm))
let fs_ua = span*1e6
let lsb_na = lsb*1e9
let cm_ua = cmmax*1e6
let idd_ua = -i(vdd)[128]*1e6
echo "dac_fs_ua = $&fs_ua"
echo "dac_lsb_na = $&lsb_na"
echo "dac_zero_lsb = $&zero"
echo "dac_step_max_lsb = $&stepmax"
echo "dac_step_min_lsb = $&stepmin"
echo "dac_cm_ua = $&cm_ua"
echo "dac_idd_ua = $&idd_ua"
* half cell: code 128 again with HALF high (the supply value taken from the first run's VDD node)
let vv = v(vdd)[0]
alter vhalf dc = $&vv
dc vcode 128 128 1
let halfl = (dc1.idiff[128] - (i(viop) - i(vion)))/dc1.lsb
echo "dac_half_lsb = $&halfl"
.endc
.end
