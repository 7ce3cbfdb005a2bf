# trugate_ctrl constraints

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# sel is stable 100 ns before the sampling edge, and the trim inputs are
# held from before the release of en
set_input_delay -clock clk -max 900 [get_ports {sel[*] trim_load trim[*]}]
set_input_delay -clock clk -min 0 [get_ports {sel[*] trim_load trim[*]}]

# en and cmp are asynchronous and pass two-flop synchronizers, so only
# their delay is bounded and no hold or removal check applies.
set_input_delay -clock clk 0 [get_ports {en cmp}]
set_max_delay 100 -ignore_clock_latency -from [get_ports {en cmp}]
set_false_path -hold -from [get_ports {en cmp}]

# outputs feed the analog blocks
set_output_delay -clock clk 0 [all_outputs]

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
