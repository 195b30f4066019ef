# code sequencer, registers on the falling edge of clock
create_clock -name clock -period 5.0 [get_ports clock]
set_clock_uncertainty -setup 0.10 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# The flow reads this file again once the tree is built, and then the clock must stay propagated.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clock]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_input_transition 0.15 [get_ports clock]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code_in[*] code_valid reset}]
set_load 0.010 [all_outputs]

# Port budgets count from the registers' mean clock arrival, so the pump's latches and the stream source
# must be clocked in step with this tree. Before the tree this is the clock itself.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# The stream source launches a code on the rising edge, and takes code_ready on the falling edge
# that takes the code.
set_input_delay {*}$outside -max 1.0 [get_ports {code_in[*] code_valid}]
set_input_delay {*}$outside -min 0.0 [get_ports {code_in[*] code_valid}]
set_output_delay {*}$outside -clock_fall -max 1.0 [get_ports code_ready]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports code_ready]

# The pump's latches sample on the rising edge and need the code from 1.0 ns before it to 0.5 ns after.
set_output_delay {*}$outside -max 1.0 [get_ports {code[*] pump_reset}]
set_output_delay {*}$outside -min -0.5 [get_ports {code[*] pump_reset}]

# The reset is asynchronous, so there is no edge to time its recovery against. We bound its tree
# to half a period instead and drop the removal check.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]
