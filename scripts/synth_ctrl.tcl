yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $::env(CTRL_BUILD)

read_liberty -lib $liberty
read_slang rtl/bacsen_ctrl.sv --top bacsen_ctrl
hierarchy -check -top bacsen_ctrl

synth -flatten -top bacsen_ctrl
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__*_0
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr $build/bacsen_ctrl.v
write_json $build/bacsen_ctrl.json
