# Test controller constraints

set ref_period 10.0
set fb_period 4.0
set io_share 0.2

# Define the clocks
# fb_clk is the ring divided by 8, which reaches 165 MHz at the forced top, so it is constrained above that
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Cut the crossings
# Each one passes a two-flop synchroniser, and code is sampled only after the fb side has stopped counting.
set_clock_groups -asynchronous -group ref_clk -group fb_clk

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the tester pins against ref_clk
# test_en, test_hi and rst are asynchronous and synchronised inside, so these budgets only bound the wiring.
set inputs [get_ports {test_en test_hi rst}]
set_input_delay -clock ref_clk -max [expr {$ref_period * $io_share}] $inputs
set_input_delay -clock ref_clk -min 0.0 $inputs
set_output_delay -clock ref_clk -max [expr {$ref_period * $io_share}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
