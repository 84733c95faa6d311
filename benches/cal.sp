achene cal bench: enable, calibration, unmute, inputs at VCM (whole circuit, transistors)
* The whole driver from EN low (operating point: bias off, bridge low, VCM settled by its divider)
* through START (16 clocks), CAL (8 SAR steps) and straight into RUN (MUTE held low), inputs at VCM.
* Figures (benches/cal_post.py, from cal.dat): offset_mv, offset_raw_mv, t_cal_us, pop_mv, iq_ma.

.include $ROOT/benches/board.spice
* The top cell on the board's nets.
XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene
* The real calibration logic in the top cell's d_cosim instance.
.include $ROOT/benches/logic_calctl.spice

* Solver: KLU (signoff/achene.toml) with its pivot threshold at 1e-3 for this deck. At the 1e-2 that
* the tone needs, KLU crawled through this deck at tt (30 us in over 6 CPU-minutes) and the run passed
* CI's 30-minute limit; Sparse 1.3 took 12-14 CPU-minutes a corner. benches/cal.py runs the deck in
* two passes (the operating point without device bypass, the transient with it): 60 us at tt took
* 92 s so, against 224 s on Sparse without bypass (design notes, "Session 3: run time").
.option pivrel=1e-3

* No signal: both inputs at VCM through their 100 ohm.
VSIGP inps icm 0
VSIGN inns icm 0

.save v(OUTP) v(OUTN) v(EN) v(DONE) v(CLK) v(xdut.o1p) v(xdut.o1n) v(xdut.rst15) v(xdut.run5)
+ i(VIVDD) i(VIPVDD) i(VIDVDD) v(VCM) v(xdut.t05) v(xdut.t15) v(xdut.t25) v(xdut.t35) v(xdut.t45)
+ v(xdut.t55) v(xdut.t65) v(xdut.t75)

.control
set wr_singlescale
set wr_vecnames
tran 5n 360u 0 50n
wrdata cal.dat v(OUTP) v(OUTN) v(EN) v(DONE) v(CLK) v(xdut.o1p) v(xdut.o1n) v(xdut.rst15)
+ v(xdut.run5) i(VIVDD) i(VIPVDD) i(VIDVDD) v(VCM) v(xdut.t05) v(xdut.t15) v(xdut.t25) v(xdut.t35)
+ v(xdut.t45) v(xdut.t55) v(xdut.t65) v(xdut.t75)
* where the run's time went (time points, iterations, load and solve times) into cal.log
rusage all
.endc
.end
