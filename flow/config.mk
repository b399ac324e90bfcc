# Sequencer on ihp-sg13g2
export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = rtl/seq.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40

# clock tree: the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC = flow/constraint.sdc
export POST_CTS_TCL = flow/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
