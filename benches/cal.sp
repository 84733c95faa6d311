achene cal bench: enable, calibration, unmute, inputs at VCM (whole circuit, transistors)
* The whole driver from EN low (operating point: bias off, bridge low, VCM settled by its divider)
* through START (16 clocks), CAL (8 SAR steps) and straight into RUN (MUTE held low), inputs at VCM.
* Figures (benches/cal_post.py, from cal.dat): offset_mv, offset_raw_mv, t_cal_us, pop_mv, iq_ma.

.include $ROOT/benches/board.spice
* The real calibration logic in the top cell's d_cosim instance.
.include $ROOT/benches/logic_calctl.spice

* Solver: Sparse 1.3, not the KLU that signoff/achene.toml sets for the other decks. With KLU
* (pivrel=1e-2) this deck at tt, int1 on ota2s, crawled: 30 us took over 6 CPU-minutes, against 51 s
* on Sparse and 43-45 s on KLU with pivrel 1e-3 or 1e-1, and the whole run passed the 30-minute
* limit in CI; other pivrel values fail other decks (design notes, session 2). cal is the shortest
* whole-driver bench, so Sparse costs it about 2 CPU-minutes a corner.
.option sparse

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
.endc
.end
