achene tone bench: calibration, a small input step, then 1 kHz at 0.5 W (whole circuit, transistors)
* After calibration (RUN from about 320 us), a 25 mV differential input step at tstep (100 mV at the
* output) shows the modulator loop's overshoot; then a 1 kHz sine of 0.707 V peak differential
* (2.83 V peak out, 0.5 W into 8 ohm) from tsine, measured over one whole period from tmeas.
* Figures (benches/tone_post.py, from tone.dat): gain, eff_pct, pout_w, overshoot_pct.

.include $ROOT/benches/board.spice

.param tstep=360u tsine=450u vstep=25m vpk=0.7071
VSTPP inps stpp pwl(0 0 {tstep} 0 {tstep+10n} {vstep/2})
VSINP stpp icm dc 0 sin(0 {vpk/2} 1k {tsine})
VSTPN inns stpn pwl(0 0 {tstep} 0 {tstep+10n} {-vstep/2})
VSINN stpn icm dc 0 sin(0 {-vpk/2} 1k {tsine})

.save v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD) v(DVDD)
+ i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)

.control
set wr_singlescale
set wr_vecnames
tran 5n 1.56m 0 50n
wrdata tone.dat v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD)
+ v(DVDD) i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)
.endc
.end
