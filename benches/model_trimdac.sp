model bench, trimdac: the unit step and each bit's weight
* trimdac with IB = 10 uA, IOP and ION into 0 V sensors at VDD/2 (int1's summing nodes sit at VCM).
* Operating points at codes 0 and 255, at each power of two and the code below it (the carries), and
* at 128 with HALF high ; prints
* "model_trimdac code N half H = I" with I = I(IOP) - I(ION) (A, the current into the summing nodes:
* a sensor's current flows from its + node, the DAC's output, through it into the VDD/2 source).
VDD vdd 0 {vdd}
IB vdd ib 10u
VS sum 0 {vdd/2}
VIP iop sum 0
VIN ion sum 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VB6 b6 0 0
VB7 b7 0 0
VHALF half 0 0
X1 vdd 0 ib b0 b1 b2 b3 b4 b5 b6 b7 half iop ion trimdac
.control
op
let vddv = v(vdd)
set vddv = $&vddv
* codes: 0, 255, each power of two and the code below it (the carries), then 128 with HALF high
foreach c 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
  let cc = $c
  let d = 1
  foreach k 0 1 2 3 4 5 6 7
    let bit = floor(cc/d) - 2*floor(cc/(2*d))
    let vv = bit*$vddv
    alter vb$k dc = $&vv
    let d = 2*d
  end
  op
  let ic = i(vip) - i(vin)
  echo "model_trimdac code $c half 0 = $&ic"
end
foreach k 0 1 2 3 4 5 6
  alter vb$k dc = 0
end
alter vhalf dc = $vddv
op
let ih = i(vip) - i(vin)
echo "model_trimdac code 128 half 1 = $&ih"
.endc
.end
