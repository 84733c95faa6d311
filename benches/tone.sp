achene tone bench: calibration, a small input step, then 1 kHz at 0.5 W (whole circuit, transistors)
* After calibration (RUN from about 318 us), a 250 mV differential input step at tstep (1 V at the
* output, a fifth of the bridge's range: small signal for the loop, and large against the ns-level
* edge timing of the transient) shows the modulator loop's overshoot; it ends as a 1 kHz sine of 0.707 V
* peak differential (2.83 V peak out, 0.5 W into 8 ohm) from tsine, measured over one whole period
* from tmeas = 0.45 ms.
* Figures (benches/tone_post.py, from tone.dat): gain, eff_pct, pout_w, overshoot_pct.

.include $ROOT/benches/board.spice
* The real calibration logic in the top cell's d_cosim instance.
.include $ROOT/benches/logic_calctl.spice

.param tstep=330u tsine=400u vstep=250m vpk=0.7071
VSTPP inps stpp pwl(0 0 {tstep} 0 {tstep+10n} {vstep/2} {tsine} {vstep/2} {tsine+10n} 0)
VSINP stpp icm dc 0 sin(0 {vpk/2} 1k {tsine})
VSTPN inns stpn pwl(0 0 {tstep} 0 {tstep+10n} {-vstep/2} {tsine} {-vstep/2} {tsine+10n} 0)
VSINN stpn icm dc 0 sin(0 {-vpk/2} 1k {tsine})

.save v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD) v(DVDD)
+ i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)

.control
set wr_singlescale
set wr_vecnames
tran 5n 1.46m 0 100n
wrdata tone.dat v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD)
+ v(DVDD) i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)
.endc
.end
