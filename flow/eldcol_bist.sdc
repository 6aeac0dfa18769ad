source /opt/signoff/sdc.tcl

# CLK is high for 1.5 ns of the 5 ns cycle, so that commands launched at its
# fall have 2.0 ns to settle before the macro needs them
set period 5.0
set high 1.5
create_clock -name clk -period $period -waveform [list 0 $high] [get_ports clk]

set commands [get_ports {ce we a[*] d[*]}]
set status [get_ports {done fail}]
set read_data [get_ports {q[*]}]
set static [get_ports {rst_n checkerboard_only}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro interface, against the rising edge at the macro
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 1.5 $commands
set_output_delay {*}$outside -min -1.25 $commands
set_input_delay {*}$outside -max 4.0 $read_data
set_input_delay {*}$outside -min 1.0 $read_data

# status, read by the chip's own logic at the next rising edge, which keeps
# half a period for its wires and gates
set_output_delay {*}$outside -max 2.5 $status
set_output_delay {*}$outside -min 0.0 $status

# rst_n and checkerboard_only are not timed to clk. Every register holds its
# reset value until the two-flop release has passed, and the strap is read
# once, at the release, so both get a bound of one period and no hold check.
# Their zero input delay only keeps check_setup clean.
set_input_delay 0.0 -clock clk $static
set_max_delay $period -ignore_clock_latency -from $static
set_false_path -hold -from $static
