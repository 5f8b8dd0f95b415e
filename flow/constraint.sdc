current_design wiltherm_ctrl

# CLOCKS
create_clock -name clk -period 1000 [get_ports clk]

# The oscillator reaches about 0.78 MHz at the fast corner and 85 C. Its domain is timed at
# 2 MHz to leave margin for the spread of the analog blocks.
create_clock -name osc -period 500 [get_ports osc]

# The domains are asynchronous and meet only through two-stage synchronisers (window, ack)
# and the toggle handshake. code is loaded from count after the handshake, while count is
# still. Each crossing keeps a bound on its wire instead of a false path, so that a long
# route can't eat the settling time of a synchroniser.
set_max_delay 50 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc]
set_max_delay 50 -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]

# rst_n is released asynchronously to osc. Every osc flop already holds its reset value then
# (window is low through reset), so a release near an osc edge changes nothing.
set_false_path -from [get_ports rst_n] -to [get_clocks osc]

# INPUTS
set inputs [get_ports {rst_n enable mode[*] ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
