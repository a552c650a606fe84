# Sequencer constraints at 40 MHz, with a 5 % derate

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMP changes after the comparator fires on CLK rise and is read on the falling edge. Its delay is CLK to CLKC in
# clock_gen plus the decision time from CLKC, both from the block benches of the CI run of commit 5c5a71d: the
# slowest is 1.72 + 1.01 ns (ss_cold, 1 mV input) and the fastest 0.99 + 0.39 ns (ff_hot, 600 mV input).
set_input_delay -clock clk -max 2.73 [get_ports comp]
set_input_delay -clock clk -min 1.38 [get_ports comp]

# MODE and RST_N come from registers of the chip on the same clock
set_input_delay -clock clk -max 5.0 [get_ports {mode[*] rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {mode[*] rst_n}]

# The comparator cell retimes force_en, force_bit, rdac_en and pre at CLKR, which comes 2.93 ns after CLK at the
# earliest (clock_gen, same CI run), so every control must settle 2.5 ns after CLK rise.
set controls [get_ports {in_en pre rdac_en t_swap cdac_en res_en pass force_en force_bit}]
set_output_delay -clock clk -max [expr {$period - 2.5}] $controls
set_output_delay -clock clk -min 0.0 $controls

# COUNT and DONE are read by the chip
set_output_delay -clock clk -max 5.0 [get_ports {count[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {count[*] done}]
