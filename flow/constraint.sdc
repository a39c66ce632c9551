# lofcal_ctrl and lofcal_iq_ctrl at 1 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers once the tree
# is built (before that, from the clock itself), so the flow reads this file
# again after clock tree synthesis.
set outside [at_mean_arrival clk]

# Comparator
# cmp_q is launched by the strobe on a rising edge and read on the next falling
# edge. The comparator gets 400 ns of that half period, and its SR latch holds
# cmp_q through the reset until the next strobe.
set_input_delay {*}$outside -max 400 [get_ports cmp_q*]
set_input_delay {*}$outside -min 0 [get_ports cmp_q*]

# Asynchronous inputs
# en clears the two reset flops and gain enters a two-flop synchroniser. Both
# are asynchronous to clk, so they keep no hold or removal check, only a 10 ns
# bound that keeps their wires short. The input delay just gives them a clock,
# which the bound replaces.
set_input_delay {*}$outside 0 [get_ports {en gain[*]}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en gain[*]}]
set_false_path -hold -from [get_ports {en gain[*]}]

# Outputs
# The DAC, the A1 switches and the comparator get 400 ns to settle before the
# next rising edge. That leaves 100 ns in the block for d and cal, which change
# on a falling edge.
set_output_delay {*}$outside -max 400 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
