current_design hll_ctrl

create_clock -name clk -period 5.0 [get_ports clk]

# code changes at least 1.0 ns after a rising edge and settles 1.0 ns before the next
set_input_delay -max 4.0 -clock clk [get_ports {code[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {code[*]}]

# pd is released 2.0 to 4.0 ns after a rising edge
set_input_delay -max 4.0 -clock clk [get_ports pd]
set_input_delay -min 2.0 -clock clk [get_ports pd]

# pd asserts asynchronously, so only its release is timed, by the recovery check of the first synchroniser flop
set_disable_timing -from RESET_B -to Q [get_lib_cells */sky130_fd_sc_hd__dfrtp_*]
set_disable_timing -from SET_B -to Q [get_lib_cells */sky130_fd_sc_hd__dfstp_*]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# a rising select line must turn its switch on early enough for the output to settle by the 4.0 ns read
# instant: 4.0 ns less the driver's 0.40 ns and 8.9 time constants of 0.24 ns leaves 1.46 ns
set_output_delay -max -rise 3.54 -clock clk [get_ports {sel[*]}]

# every other output change, within the period
set_output_delay -max -fall 0.0 -clock clk [get_ports {sel[*]}]
set_output_delay -max 0.0 -clock clk [get_ports {str_en clamp ready}]
set_output_delay -min 0.0 -clock clk [all_outputs]

# each select line drives two break-before-make drivers and their wiring
set_load 0.015 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
