# CLOCK
create_clock -name clk -period 10 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE, LOAD AND DERATE
# A kit buffer drives each input, and each output carries a kit buffer input and its wire.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# The host logic shares the clock tree, so the port budgets count from the registers' mean
# clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set sense_outputs {}
set host_inputs {}
foreach port $data_inputs {
  if {[string match DOUT* [get_full_name $port]]} {
    lappend sense_outputs $port
  } else {
    lappend host_inputs $port
  }
}

# Host flip-flops launch on the same edge, with 0.2 ns clock-to-output at the fast corner and
# 3 ns of logic and wire at most.
set_input_delay {*}$outside -max 3.0 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs

# DOUT settles 2.9 ns after the edge that raises SAE at ss_cold (0.3 ns to SAE and 2.6 ns to
# decide), budgeted here as 4 ns. It then holds until the next SAE, and never moves sooner than
# 0.5 ns after an edge.
set_input_delay {*}$outside -max 4.0 $sense_outputs
set_input_delay {*}$outside -min 0.5 $sense_outputs

# Host flip-flops and the macro's control buffers take 3 ns of wire, logic and setup.
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
