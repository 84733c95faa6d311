model bench, vcm: the mid-rail dividers and the VCM pin's attenuation with the board's 1 uF
* vcm with 1 uF on VCM (the board's bypass) and 100 fF on VH (the top cell's 80 fF of wire and the
* gates of trigen's amplifier and int2's CMFB). Prints the operating point's ratios and writes
* model_vcm.dat: frequency, |VCM/VDD|, |VH/VDD|, phase(VH/VDD) for 1 V AC on VDD, 100 Hz to 1 MHz.
VDD vdd 0 dc {vdd} ac 1
XV vdd 0 vcmx vh vcm
CVCM vcmx 0 1u
CVH vh 0 100f
.control
op
let kc = v(vcmx)/v(vdd)
let kh = v(vh)/v(vdd)
echo "model_vcm k_vcm = $&kc"
echo "model_vcm k_vh = $&kh"
ac dec 10 100 1meg
let hc = mag(v(vcmx))
let hh = mag(v(vh))
let hp = cph(v(vh))
set wr_singlescale
set wr_vecnames
wrdata model_vcm.dat hc hh hp
.endc
.end
