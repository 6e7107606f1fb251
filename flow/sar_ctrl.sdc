# Timing constraints of sar_ctrl, 128 MHz
set period 7.8125
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

set switches [get_ports {sample comp_en dacp_hi[*] dacp_lo[*] dacn_hi[*] dacn_lo[*]}]
set search_lines [get_ports {top_short trim[*] trimh}]
set analog [concat $switches $search_lines]
set digital [get_ports {dout[*] dvalid trim_out[*] trim_done}]
set settings [get_ports {trim_ovr trim_in[*]}]
set inputs [get_ports {comp trim_ovr trim_in[*]}]

# loads: C7 switch gates for every analog line, a register input outside
set_load 0.16 $analog
set_load 0.02 $digital
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers, as the
# comparator and the DAC see the clock beside the controller's own tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator moves comp within this time of the rising edge that fires
# it, for any input 10 uV or more beyond its trip point, at every corner
# (row comparator_speed). scripts/flow.tcl reads comp_max_delay for the room
# left on comp.
set comp_max_delay 2.4
set_input_delay {*}$outside -max $comp_max_delay [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# trim settings from a rising-edge register outside and its wire
set_input_delay {*}$outside -max 1.0 $settings
set_input_delay {*}$outside -min 0.0 $settings

# The DAC, sample and enable lines must be valid 1.5 ns after the falling
# edge, which leaves 2.4 ns of the half clock for the DAC to settle before
# the comparator fires on the next rising edge.
set_output_delay {*}$outside -clock_fall -max [expr {$period - 1.5}] $switches
set_output_delay {*}$outside -clock_fall -min 0.0 $switches

# top_short and the trim lines act around the power-up search only:
# top_short releases the top plates and the trim lines switch the
# comparator's trim capacitors, and both must have settled by the next
# rising edge. 2.5 ns leaves them 1.4 ns.
set_output_delay {*}$outside -clock_fall -max [expr {$period - 2.5}] $search_lines
set_output_delay {*}$outside -clock_fall -min 0.0 $search_lines

# status and code outputs, read on the rising edge outside
set_output_delay {*}$outside -max 2.0 $digital
set_output_delay {*}$outside -min 0.0 $digital

# rst_n asserts asynchronously and is released through the two-flop
# synchroniser rst_pipe, so it has no timing against clk
set_false_path -from [get_ports rst_n]
