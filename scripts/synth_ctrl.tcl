yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $::env(CTRL_BUILD)
# the 64-word controller is the same module with six address bits, renamed
set top bacsen_ctrl
set parameters {}
if {[info exists ::env(CTRL_TOP)] && $::env(CTRL_TOP) eq "bacsen_ctrl64"} {
    set top bacsen_ctrl64
    set parameters {-G ADDR_BITS=6}
}

read_liberty -lib $liberty
read_slang rtl/bacsen_ctrl.sv --top bacsen_ctrl {*}$parameters
hierarchy -check -top bacsen_ctrl
if {$top ne "bacsen_ctrl"} {
    yosys rename bacsen_ctrl $top
}

synth -flatten -top $top
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr $build/$top.v
write_json $build/$top.json
