FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = rq_seq
export DESIGN_NICKNAME = rq_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/rq_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The define selects the clock gate's kit cells in the RTL.
export VERILOG_DEFINES = -DKIT_CELLS

# CLOCK TREE
# The tree starts behind the clock gate. A tree on clk itself would keep its buffers switching
# in power-down, when only the gate's two inputs may see the clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk_gated

# HOLD BUFFERS
# The dlygate4sd cells hold an internal node between the rails at ss, 1.7 V, 0 C in the kit's
# transistor netlists, 145 nA each in power-down, so hold repair must use plain buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 80 cells. The die is kept wide enough for two met4 and met5 straps of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
