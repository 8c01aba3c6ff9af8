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
    link_design $::env(CTRL_TOP)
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

# each captured output after the pre_n fall that opens its latch, and after its
# data input through the open latch
set pre_fall [expr {$period / 2 + [bound pre_fall]}]
set input_arrival [expr {$period - [bound setup]}]
set capture_delay ""
set data_delay ""
foreach port [get_ports {addr_q[*] din_q[*] rd wr}] {
    foreach path [find_timing_paths -path_delay max -to $port -group_path_count 8 \
            -endpoint_path_count 8] {
        set clock [get_name [get_property $path startpoint_clock]]
        set arrival [expr {[$path data_arrival_time] * 1e9}]
        if {$clock eq "pre_n"} {
            set delay [expr {$arrival - $pre_fall}]
            if {$capture_delay eq "" || $delay > $capture_delay} {
                set capture_delay $delay
            }
        } elseif {$clock eq "clk"} {
            # the latest of these passes the data input through the open latch
            set delay [expr {$arrival - $input_arrival}]
            if {$data_delay eq "" || $delay > $data_delay} {
                set data_delay $delay
            }
        }
    }
}
if {$capture_delay eq "" || $data_delay eq ""} {
    puts stderr "timing: no path from pre_n or from an input to a captured output"
    exit 1
}
puts "capture_delay = [format %.4f $capture_delay]"
puts "data_delay = [format %.4f $data_delay]"
