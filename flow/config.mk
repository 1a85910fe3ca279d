DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = narix_ctrl
export DESIGN_NICKNAME = narix_ctrl
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/narix_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps for clk_div, the slowest clock that carries the long paths.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The post-CTS hook reads the SDC again, and SDC_FILE is no longer set by then.
export NARIX_SDC = $(DESIGN_DIR)/narix_ctrl.sdc

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# A smaller die shortens the clock tree: 40% gave 1.13 ns of clk_div insertion at slow and 1.66 mW,
# 55% gave 1.04 ns and 1.59 mW on the same RTL.
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 150
# Left to itself the tree builder takes buf_16 for every clock buffer, which cost 0.89 mW at a 50 MHz
# clk_div. buf_2 and buf_4 alone gave 1.04 ns of clk_div insertion at slow, over its 1.0 ns bound;
# buf_4 and buf_8 gave 0.96 ns (doc/notes/logic-flow.md).
export CTS_BUF_LIST = sg13g2_buf_4 sg13g2_buf_8

# Timing is repaired in the hook, with the SDC read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
