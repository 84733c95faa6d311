* logic_calctl: the top cell's logic for benches that run the calibration (cal). The top cell
* blocks/achene.spice instantiates calctl as the d_cosim model achene_calctl and leaves the model
* to the deck, so that a bench chooses what logic runs; this line runs the real calctl
* (rtl/calctl.sv through rtl/calctl_cosim.sv, built by `make rtl`). Include exactly one logic file:
* ngspice keeps the first of two models of one name, silently.
.model achene_calctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calctl_cosim.vvp"]
