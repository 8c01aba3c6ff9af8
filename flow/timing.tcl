# One corner per session, so that acc's latency is never mixed between corners.
# A routed design (.odb) is extracted with the kit's rules for that corner.

set design $::env(CTRL_DESIGN)
read_liberty $::env(CTRL_LIBERTY)
if {[file extension $design] eq ".odb"} {
    read_db $design
} else {
    read_lef $::env(CTRL_TECH_LEF)
    read_lef $::env(CTRL_CELL_LEF)
    read_verilog $design
    link_design bacsen_ctrl
}

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

if {[info exists ::env(CTRL_RCX_RULES)]} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(CTRL_RCX_RULES)
    write_spef $::env(CTRL_SPEF)
    read_spef $::env(CTRL_SPEF)
}

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"

# clk to each data output, and each output's lag behind acc
set window $::env(CTRL_ACC_WINDOW_NS)
set clk_to_output ""
set acc_skew ""
foreach port [get_ports {addr_q[*] din_q[*] rd wr}] {
    foreach path [find_timing_paths -path_delay max -to $port -group_path_count 4 \
            -endpoint_path_count 4] {
        set arrival [expr {[$path data_arrival_time] * 1e9}]
        set clock [get_name [get_property $path endpoint_clock]]
        if {$clock eq "clk"} {
            if {$clk_to_output eq "" || $arrival > $clk_to_output} {
                set clk_to_output $arrival
            }
        } elseif {$clock eq "acc"} {
            set lag [expr {$window - [get_property $path slack]}]
            if {$acc_skew eq "" || $lag > $acc_skew} {
                set acc_skew $lag
            }
        }
    }
}
if {$clk_to_output eq "" || $acc_skew eq ""} {
    puts stderr "timing: no path from clk to an output, or none against acc"
    exit 1
}
puts "clk_to_output = [format %.4f $clk_to_output]"
puts "acc_skew = [format %.4f $acc_skew]"
