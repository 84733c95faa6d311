achene currents bench: each block's supply current in RUN, inputs at VCM (whole circuit, transistors)
* Run by benches/currents.py, which gives every instance of the top cell its own zero-volt sensor on
* each supply that it draws from (in the bench's copy of the netlist only) and reads the means. The
* logic is benches/run_hold.v in calctl's place: RUN from EN (6 us) on, trim code 128, no signal.
*   tmeas  the window's start: 54 us after EN, past the triangle servo's start (design notes,
*          tone); the window is 10 whole carrier periods, to tstop.
.include $ROOT/benches/board.spice
XDUT VDD 0 PVDD 0 DVDD INP INN OUTP OUTN VCM CLK EN MUTE DONE achene
.option reltol=2e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.include $ROOT/benches/logic_run_hold.spice
.param tmeas=60u tstop=100u
VSIGP inps icm 0
VSIGN inns icm 0
.tran 5n {tstop} 0 100n
.end
