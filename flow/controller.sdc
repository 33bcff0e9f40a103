# ----------------------------------------------------------------------------
# controller.sdc   2 MHz clock, ports and derate of the controller
# ----------------------------------------------------------------------------
current_design controller

# Clock
create_clock -name clk -period 500 [get_ports clk]

# Inputs
# The quantizer's SR latch holds bitstream valid from 15 ns after the rising
# edge, and rst_n and search change on that edge too. The registers sample
# all three on the falling edge.
set inputs [get_ports {rst_n search bitstream}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay -clock clk -max 15 $inputs
set_input_delay -clock clk -min 0  $inputs

# Outputs
set_load 0.01 [all_outputs]

# The phase generator registers chop te after the falling edge (te is at least
# 20 ns), so chop must settle within 10 ns of that edge. The other registered
# outputs get the same budget.
set registered [get_ports {chop reset done offset_code[*]}]
set_output_delay -clock clk -clock_fall -max 490 $registered
set_output_delay -clock clk -clock_fall -min 0   $registered

# rz is clk inverted and gated by reset, so both clock edges reach it. The
# phase generator samples it te/2 after the rising edge, and half of that
# time is left to this block. rz next changes at the following clock edge,
# so it has no hold requirement.
set_output_delay -clock clk 0 [get_ports rz]
set_max_delay 5 -to [get_ports rz]
set_false_path -hold -to [get_ports rz]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
