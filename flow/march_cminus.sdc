current_design march_cminus

# 38.4 MHz
create_clock -name clk -period 26.04 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set memory_outputs [get_ports {mem_en mem_we mem_addr[*] mem_din[*]}]
set status_outputs [get_ports {busy done pass fail_addr[*]}]
set control_inputs [get_ports {rst_n start}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro: inputs held 3 ns before and 0.5 ns after the rising edge, dout valid 1 to 8 ns after it
set_output_delay {*}$outside -max 3.0 $memory_outputs
set_output_delay {*}$outside -min -0.5 $memory_outputs
set_input_delay {*}$outside -max 8.0 [get_ports {mem_dout[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {mem_dout[*]}]

# transmitter
# rst_n comes straight from the transmitter's reset synchroniser and start from one of its clk registers,
# so 5 ns covers clock to q and wire at the slow corner and leaves most of the half period for the release
# of rst_n to reach the falling-edge registers. the status crosses some transmitter logic on its way to
# registers there, and that logic gets half the period
set_input_delay {*}$outside -max 5.0 $control_inputs
set_input_delay {*}$outside -min 0.3 $control_inputs
set_output_delay {*}$outside -max 13.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
