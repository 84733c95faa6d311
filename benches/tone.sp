achene tone bench: from RUN, a small input step, then 1 kHz at 0.5 W (whole circuit, transistors)
* The logic is benches/run_hold.v in calctl's place: RUN from EN (6 us) on with trim code 128, no
* calibration (that is the cal bench's). The timing below is the one place that tone_post.py reads.
*   tstep  the 250 mV differential input step (1 V at the output, a fifth of the bridge's range:
*          small signal for the loop, and large against the ns-level edge timing of the transient),
*          34 us after RUN. RUN's settling is the triangle's DC servo, which starts with EN as in
*          the real sequence (there START and CAL give it 0.3 ms): with trigen's PI servo both
*          halves switch from 2 us after EN, and the carrier-period mean of OUTP - OUTN sits within
*          +-30 mV of zero from EN on at tt and ss_hot (the idle limit cycle;
*          signoff sim tone records of the merged servo with the step at 100 us, schematic). The
*          triangle's mean still moves by a few mV for up to 90 us, common to both halves, which the
*          differential step does not see. (With session 3's servo the step sat at 94 us after RUN:
*          the mean overshot VH by 1.3 V 20 us after EN and held both halves low until 40 us.)
*   tsine  40 us later, the input goes on as a 1 kHz sine of 0.7071 V peak differential (2.83 V
*          peak out, 0.5 W into 8 ohm). The step's window [tstep, tsine] is 5 x tau1 (int1's 8 us,
*          the loop's slowest mode; it crosses over near 60 kHz), and its last fifth, two carrier
*          periods, gives the final value. The sine starts at the phase where it equals the step's
*          level, so the output takes no second step and needs no second settling: from tsine the
*          input is the sine alone, with no DC.
*   tmeas  one whole sine period from here, ending 1 us before tstop, gives gain, power and
*          efficiency.
* Figures (benches/tone_post.py, from tone.dat): gain, eff_pct, pout_w, overshoot_pct.

.include $ROOT/benches/board.spice
* The top cell on the board's nets.
XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene
* Tolerances for this bench's figures (volts, watts and a 1 V step at 1 %), looser than the
* header's, which the offset and PSRR rows need: reltol 2e-3, abstol 1 nA, vntol 10 uV, chgtol
* 1e-13 C. At tt with bypass they took 0.69 of the time points and 0.85 of the CPU for gain 3.9900
* against 3.9902, efficiency 90.13 against 90.12 %, pout 0.4971 W both, overshoot 3.2 against
* 3.5 % (two signoff sim runs side by side, schematic; design notes, "Session 3: run time").
.option reltol=2e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
* The top cell's logic: calctl's RUN outputs held from EN on.
.include $ROOT/benches/logic_run_hold.spice

.param tstep=40u tsine=80u tmeas=80u tstop=1.081m vstep=250m vpk=0.7071
* The sine's start phase (degrees), where vpk*sin(phase) = vstep: ngspice's SIN holds
* VO + VA*sin(phase) before its delay, so each sine source carries the step's level from time 0 and
* a PWL takes it away until tstep. Each leg carries half the differential signal.
.param phase={asin(vstep/vpk)*180/3.141592653589793}
VSTPP inps stpp pwl(0 {-vstep/2} {tstep} {-vstep/2} {tstep+10n} 0)
VSINP stpp icm sin(0 {vpk/2} 1k {tsine} 0 {phase})
VSTPN inns stpn pwl(0 {vstep/2} {tstep} {vstep/2} {tstep+10n} 0)
VSINN stpn icm sin(0 {-vpk/2} 1k {tsine} 0 {phase})

.save v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD) v(DVDD)
+ i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)
* 100 ns largest step; trtol 7 (xtrtol in signoff/achene.toml), as in cal.
.tran 5n {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
run
wrdata tone.dat v(OUTP) v(OUTN) v(INP) v(INN) v(EN) v(DONE) v(CLK) v(xdut.run5) v(PVDD) v(VDD)
+ v(DVDD) i(VIVDD) i(VIPVDD) i(VIDVDD) i(LSPK)
* where the run's time went (time points, iterations, load and solve times) into tone.log
rusage all
.endc
.end
