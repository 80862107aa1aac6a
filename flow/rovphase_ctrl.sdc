current_design rovphase_ctrl

# clocks
create_clock -name clk_ctrl -period 12.8 [get_ports clk_ctrl]
create_clock -name fb_cnt -period 8.0 [get_ports fb_cnt]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cell and net delays, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [get_ports {rst_n standby cmp_out reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk_ctrl -max 4.0 $data_inputs
set_input_delay -clock clk_ctrl -min 0.0 $data_inputs
set_output_delay -clock clk_ctrl -max 4.0 [all_outputs]
set_output_delay -clock clk_ctrl -min 0.0 [all_outputs]

# rst_n, standby and cmp_out enter through two-flop synchronisers and may change at any time, so they keep
# their setup bound and have no hold check
set_false_path -hold -from [get_ports {rst_n standby cmp_out}]

# fb_cnt and clk_ctrl are asynchronous. The fb_cnt counters cross into clk_ctrl in Gray code through two-flop
# synchronisers, and the synchronised reset clears them while fb_cnt is still. Each direction is bounded to
# one fb_cnt period instead of cut, so that a Gray count still changes one bit at a time at the first flop.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb_cnt] -to [get_clocks clk_ctrl]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_ctrl] -to [get_clocks fb_cnt]
set_false_path -hold -from [get_clocks fb_cnt] -to [get_clocks clk_ctrl]
set_false_path -hold -from [get_clocks clk_ctrl] -to [get_clocks fb_cnt]
