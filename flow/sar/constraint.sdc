current_design ravix_sar_logic

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator is strobed on p2, which starts at the clock fall, and its SR latch holds the
# decision until the next strobe. 40 ns covers the non-overlap and the 10 ns decision limit.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay -max 40.0 -clock clk [get_ports cmp]
set_input_delay -min 25.0 -clock clk [get_ports cmp]

# Reset is asserted asynchronously and released through the two-flop synchroniser.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# en0 and the DAC bits switch the array, which must settle before the strobe, so every output
# is due 10 ns after the clock rise. The load is a buf_4 input and its wire.
set_output_delay -max [expr {$clk_period - 10.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
