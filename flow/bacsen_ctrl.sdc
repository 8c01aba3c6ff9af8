set period 10.0

create_clock -name clk -period $period [get_ports clk]

# acc leaves the block as a gated copy of clk, and the decoder times from it
create_generated_clock -name acc -source [get_ports clk] -combinational [get_ports acc]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# inputs come from the core's flops, launched at the same edge
set data_inputs [get_ports {rst_n en we addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -clock clk -max 2.0 $data_inputs
set_input_delay -clock clk -min 0.1 $data_inputs

# rst_n is released only while en is low, when no flop output is used, so its
# removal check is dropped and recovery is kept
set_false_path -hold -from [get_ports rst_n]

# loads from the gate widths of the decoder and write driver, with short wire
set data_outputs [get_ports {addr_q[*] din_q[*] rd wr}]
set_load 0.015 [get_ports {addr_q[*]}]
set_load 0.010 [get_ports {din_q[*] rd wr acc}]

# clk pin to a settled output
set_output_delay -clock clk -max [expr {$period - 0.85}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# The decoder's settle delay starts from acc, so the outputs may lag acc by
# their lag before the flow plus the settle margin at ff (0.1 ns). The window
# is given by the flow script, which measures that lag first.
if {[info exists ::env(CTRL_ACC_WINDOW_NS)]} {
    set acc_window $::env(CTRL_ACC_WINDOW_NS)
} else {
    set acc_window 0.0
}
set_output_delay -clock acc -max [expr {-$acc_window}] -add_delay $data_outputs
set_output_delay -clock acc -min $acc_window -add_delay $data_outputs
# outputs and acc compared on one edge
set_multicycle_path -setup 0 -from [get_clocks clk] -to [get_clocks acc]
set_multicycle_path -hold -1 -from [get_clocks clk] -to [get_clocks acc]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
