# calctl: the 250 kHz carrier clock CLK with margin, 5 % derates, ports of the 1.8 V logic.
current_design calctl

# 4 us period at 50 %. The clock's duty may lie anywhere in 45-55 %, which moves the falling edge
# by up to 200 ns either way: the rising-to-falling and falling-to-rising half paths get 1.8 us at
# worst, held here as setup uncertainty (200 ns of duty and 50 ns of jitter) on every path.
set period 4000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 250 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: the input buffers (kit buf_2) and the up-shifters' inputs with their wires
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# sign: the sign comparator's level, settled 6 periods before its strobe; timed against the rising edge
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports sign]
set_input_delay -clock clk -min 0 [get_ports sign]

# en, mute, pok, vok: asynchronous to CLK, each synchronised by two flops (en as the asynchronous
# clear of its synchroniser). Referred to clk only so that their paths are constrained; the bound
# that holds is a 100 ns path delay from the pin, with no hold check.
set async_in [get_ports {en mute pok vok}]
set_input_delay -clock clk 0 $async_in
set_max_delay -ignore_clock_latency 100 -from $async_in
set_false_path -hold -from $async_in

# Outputs: the level shifters, int1's switches and the DAC settle within a fraction of the period
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
