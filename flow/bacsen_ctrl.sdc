set period 10.0

# transistor figures of the macro at the corner of each Liberty view, in ns (slow ss, fast ff)
array set ::ctrl_figure {
    slow,setup 0.795 slow,hold 0.263 slow,pre_rise 0.960 slow,pre_fall 3.100 slow,closed 2.303
    slow,acc_en 0.169 slow,predecode 0.168 slow,pair 0.169 slow,pre_slew 0.195
    fast,setup 0.299 fast,hold 0.126 fast,pre_rise 0.444 fast,pre_fall 1.439 fast,closed 1.084
    fast,acc_en 0.084 fast,predecode 0.091 fast,pair 0.084 fast,pre_slew 0.115
}

# The timing script runs one view a session and names it. The flow loads both
# views with one set of bounds, so it takes the slow figures: the slow view binds
# every setup check, and a buffer that repairs its hold covers the fast view too.
proc bound {name} {
    upvar #0 ::ctrl_figure figure
    set corner slow
    if {[info exists ::env(CTRL_CORNER)]} {
        set corner $::env(CTRL_CORNER)
    }
    return $figure($corner,$name)
}

create_clock -name clk -period $period [get_ports clk]

# pre_n at the far column opens the capture latches with clk low; its edges are
# those of the macro after the clk edges
create_clock -name pre_n -period $period \
    -waveform [list [bound pre_rise] [expr {$period / 2 + [bound pre_fall]}]] [get_ports pre_n]
set_input_transition [bound pre_slew] [get_ports pre_n]

# acc leaves the block as a gated copy of clk, and en_s follows it in the decoder
create_generated_clock -name acc -source [get_ports clk] -combinational [get_ports acc]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# inputs come from the core, held to the datasheet's setup and hold
set data_inputs [get_ports {rst_n en we addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -clock clk -max [expr {$period - [bound setup]}] $data_inputs
set_input_delay -clock clk -min [bound hold] $data_inputs

# rst_n is released only while en is low, when no latch output is used, so its
# removal check is dropped and recovery is kept
set_false_path -hold -from [get_ports rst_n]

# the macro's loads: the gate widths of the decoder and write driver at 1.26 fF a um
# (the slow view's inv_1 input), with the macro's wire estimates
set data_outputs [get_ports {addr_q[*] din_q[*] rd wr}]
# the 64-word decoder's address line takes four nand3 inputs (8.5 um each) and its complement (9 um)
if {[info exists ::env(CTRL_TOP)] && $::env(CTRL_TOP) eq "bacsen_ctrl64"} {
    set_load 0.0642 [get_ports {addr_q[*]}]
} else {
    set_load 0.0257 [get_ports {addr_q[*]}]
}
set_load 0.0169 [get_ports rd]
set_load 0.0195 [get_ports wr]
set_load 0.0119 [get_ports {din_q[*]}]
set_load 0.0157 [get_ports acc]

# Every captured output, and each predecode line after the address, must settle
# two inverter delays (the settled-enable pair) before en_s rises.
set_output_delay -clock acc -max [expr {[bound predecode] + [bound pair] - [bound acc_en]}] \
    [get_ports {addr_q[*]}]
set_output_delay -clock acc -max [expr {[bound pair] - [bound acc_en]}] [get_ports {din_q[*] rd wr}]

# After clk falls, no captured output may move before the word lines are below
# 10% of vdd and wd_en is off.
set_output_delay -clock clk -clock_fall -min [expr {-[bound closed]}] -add_delay $data_outputs

# The latches close at the earlier of clk and pre_n rising, which is clk, since
# pre_n rises only from acc, so the checks at the latches against the pre_n edges
# are false. They open at the later of the two falls, which is pre_n, so the clk
# fall launches no early output.
set_false_path -from [get_clocks clk] -to [get_clocks pre_n]
set_false_path -hold -from [get_clocks clk] -to $data_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
