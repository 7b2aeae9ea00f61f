current_design mbaro_seq

# CLOCK
# The tester's 10 MHz clock.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORT ENVIRONMENT
set inputs [list [get_ports rst_n] [get_ports test] [get_ports {start_code[*]}] [get_ports flag]]
set outputs [list [get_ports {code[*]}] [get_ports sdo] [get_ports done]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# INPUTS
# RST_N, TEST and START_CODE come from the tester and FLAG from the comparator, none of them
# in step with clk. They are timed as if launched by clk anywhere from 0 to 20 ns after its edge,
# which bounds their paths into the synchroniser and the state register at a fifth of the period
# and keeps a hold and removal check with no delay outside the block.
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
