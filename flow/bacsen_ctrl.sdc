set period 10.0

# transistor figures of the macro at the corner of each Liberty view, in ns (slow ss, fast ff)
array set ::ctrl_figure {
    slow,setup 0.50 slow,hold 0.50 slow,pre_rise 1.00 slow,pre_fall 1.50 slow,closed 1.00
    slow,acc_en 0.15 slow,predecode 0.20 slow,pair 0.15 slow,pre_slew 0.10
    fast,setup 0.20 fast,hold 0.20 fast,pre_rise 0.50 fast,pre_fall 0.70 fast,closed 0.50
    fast,acc_en 0.06 fast,predecode 0.08 fast,pair 0.06 fast,pre_slew 0.05
}

# The flow loads both views at once and takes the tighter bound of the two; the
# timing script runs one view a session and names it.
proc bound {name} {
    upvar #0 ::ctrl_figure figure
    if {[info exists ::env(CTRL_CORNER)]} {
        return $figure($::env(CTRL_CORNER),$name)
    }
    set tight {setup max pre_rise max pre_fall min closed max acc_en min predecode max pair max
               hold min pre_slew max}
    return [tcl::mathfunc::[dict get $tight $name] $figure(slow,$name) $figure(fast,$name)]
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

# loads from the gate widths of the decoder and write driver, with short wire
set data_outputs [get_ports {addr_q[*] din_q[*] rd wr}]
set_load 0.015 [get_ports {addr_q[*]}]
set_load 0.010 [get_ports {din_q[*] rd wr acc}]

# Every captured output must settle through the predecoder two inverter delays
# before en_s rises, which is acc plus the settled-enable pair.
set_output_delay -clock acc -max [expr {[bound predecode] + [bound pair] - [bound acc_en]}] $data_outputs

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
