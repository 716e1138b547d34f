# trip_ctrl timing: one 10 MHz clock on the digital supply

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# The specification's 5% derate, applied as on-chip variation to cell and net
# delays alike on clock and data paths: late ones 5% slower for setup, early
# ones 5% faster for hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host port
set host_inputs [get_ports {write address[*] write_data[*]}]
set_input_delay -clock clk [expr 0.2 * $clk_period] $host_inputs
set_output_delay -clock clk [expr 0.2 * $clk_period] [get_ports {read_data[*] ready decision}]

# trip_top's codes and power-down are static while it is awake, but we still
# time them as outputs so that a slow path there shows up.
set_output_delay -clock clk [expr 0.2 * $clk_period] [get_ports {pd a[*] b[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# strobe, trip_out and the assertion of rst_n have no relation to clk. Each
# goes into a two-stage synchroniser, so there is no path to time.
set_false_path -from [get_ports {strobe trip_out rst_n}]
