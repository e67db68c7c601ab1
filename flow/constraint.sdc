# Umari logic: times in ps, loads in fF

current_design umari_logic

set clk_period 500

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name rclk -period $clk_period [get_ports rclk]

# Clock crossings
# clk and rclk have no phase relation. Every path between them belongs to the read FIFO: the
# Gray-coded pointers into their two-flop synchronisers, the entries, the overflow flag, the
# read gate with its burst tag, and the reset. We bound each direction by one period of
# datapath delay, so that the bits of a pointer never arrive more than one count apart. Hold
# checks between the clocks mean nothing. OpenSTA has no -datapath_only, so we use
# -ignore_clock_latency with false hold paths, which times the same thing.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks rclk]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks clk]

# A FIFO entry is read in clk only once its write pointer has passed both synchroniser flops
# and head_valid has risen, which is two clk edges after the first flop took the pointer. The
# entries therefore have two periods to reach the clk registers, and no more.
set_max_delay [expr {2 * $clk_period}] -ignore_clock_latency -from [get_cells fifo.entries*] -to [get_clocks clk]

# Ports
set controller_inputs [get_ports {rst_n reg_address* reg_write_data* reg_write}]
set controller_outputs [get_ports {read_* reg_read_data* word* training_* gate_* tcode* trim* deskew* boost*}]

# The controller launches from its own registers on clk and captures ours on the next edge.
# It takes 30 % of the period on either side.
set_input_delay -max 150 -clock clk $controller_inputs
set_input_delay -min 50 -clock clk $controller_inputs
set_output_delay -max 150 -clock clk $controller_outputs
set_output_delay -min -30 -clock clk $controller_outputs

# rst_n is asynchronous and only reaches the reset synchroniser.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The demux changes q at least 150 ps away from each rclk rising edge on both sides.
set_input_delay -max [expr {$clk_period - 150}] -clock rclk [get_ports q*]
set_input_delay -min 150 -clock rclk [get_ports q*]

# Every input is driven by a four-fold buffer of the threshold voltage in use
set driver [get_name [lindex [get_lib_cells */BUFx4_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $driver -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]
set_max_fanout 16 [current_design]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
