# Trim logic at 10 MHz

set period 100.0
set io_delay 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester and fuse inputs, and the pins they feed
set_input_delay $io_delay -clock clk [get_ports {start ten fuse[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# The comparator output is asynchronous and enters a two-flop synchroniser.
# The reset is asserted asynchronously and released through its own synchroniser.
set_false_path -from [get_ports {cmp rst_n}]

# Margin for the derated corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
