# CTRL_TOP names the 64-word controller, bacsen_ctrl64, when the flow script is asked for it
export DESIGN_NAME = $(or $(CTRL_TOP),bacsen_ctrl)
export PLATFORM = sky130hd

# the project's own gate netlist goes in, so the flow places exactly what the benches simulate
export SYNTH_NETLIST_FILES = $(CTRL_NETLIST)
export SDC_FILE = $(CTRL_FLOW_DIR)/bacsen_ctrl.sdc
export CTRL_SDC = $(CTRL_FLOW_DIR)/bacsen_ctrl.sdc

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# two met4 and two met5 straps of the stock grid need a die of about 55 um
export DIE_AREA = 0 0 60 60
export CORE_AREA = 4.6 5.44 55.2 54.4
export PLACE_DENSITY = 0.5

# The flops drive the decoder directly, as in the simulated netlist, so that no
# port buffer adds to clk to output.
export DONT_BUFFER_PORTS = 1

# timing repair after the tree, with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# padding of conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/padding.tcl

# The clkbuf_16 of the RTL is the whole clock tree. The tree builder gets only the
# port net, whose one sink is that buffer, so it adds no level.
export PRE_FLOORPLAN_TCL = $(CTRL_FLOW_DIR)/keep_clock_buffer.tcl
export CTS_ARGS = -clk_nets clk

# The long-channel hvt pFETs of the delay cells fail the model's parameter check in an operating
# point at ss and 125 C, so hold is repaired with plain buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__clkinvlp_*

export OR_SEED = 7
