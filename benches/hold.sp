achene hold bench: from RUN with the trim code held, inputs at VCM (whole circuit, transistors)
* The whole driver from EN low (operating point: bias off, bridge low, VCM settled by its divider);
* from EN (6 us) on, benches/run_hold.v holds calctl's RUN outputs with a fixed trim code: both
* integrators released, the B half on its own comparator, inputs connected (at VCM). The code is
* run_hold's CODE parameter; benches/coldhot.py builds run_hold with the code that the calibration
* found (iverilog -Prun_hold.CODE=N) and points this deck's logic model at that build. Used by the
* coldhot bench (DR8, R2-4: calibrate at 27 C, then hold that code at 85 C).
* XSPICE runs at trtol 1 here (benches/coldhot.py sets it). The record runs 110 us: the loop, the
* triangle's servo and the trim reference settle in the first 60 us after RUN (a run is checked for it: the loop means of the two halves of its window agree),
* then about 10 whole carrier periods give the offset as cal's (benches/coldhot.py, measure.loop_mean).

.include $ROOT/benches/board.spice
* The top cell on the board's nets.
XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene
* The top cell's logic: calctl's RUN outputs held from EN on (the model's .vvp is replaced by the
* bench's own build with the code).
.include $ROOT/benches/logic_run_hold.spice

* Solver: as cal's deck (KLU with its pivot threshold at 1e-3, 50 ns largest step), so that the
* offsets compare with cal's.
.option pivrel=1e-3

* No signal: both inputs at VCM through their 100 ohm.
VSIGP inps icm 0
VSIGN inns icm 0

.save v(OUTP) v(OUTN) v(EN) v(CLK) v(xdut.o1p) v(xdut.o1n) v(xdut.run5) i(VIVDD) i(VIPVDD)
+ i(VIDVDD) v(xdut.t05) v(xdut.t15) v(xdut.t25) v(xdut.t35) v(xdut.t45) v(xdut.t55) v(xdut.t65)
+ v(xdut.t75)

.control
set wr_singlescale
set wr_vecnames
tran 5n 110u 0 50n
wrdata hold.dat v(OUTP) v(OUTN) v(EN) v(CLK) v(xdut.o1p) v(xdut.o1n) v(xdut.run5) i(VIVDD) i(VIPVDD)
+ i(VIDVDD) v(xdut.t05) v(xdut.t15) v(xdut.t25) v(xdut.t35) v(xdut.t45) v(xdut.t55) v(xdut.t65)
+ v(xdut.t75)
rusage all
.endc
.end
