* logic_run_hold: the top cell's logic for benches that start in RUN (tone; psrr builds its own copy
* of this line). benches/run_hold.v holds calctl's RUN outputs from EN on, trim code 128, so the
* bench skips the calibration (`make rtl` builds build/rtl/run_hold.vvp). Include exactly one logic
* file: ngspice keeps the first of two models of one name, silently.
.model achene_calctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/run_hold.vvp"]
