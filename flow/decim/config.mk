export DESIGN_NAME = decim
export DESIGN_NICKNAME = decim
export PLATFORM = ihp-sg13g2

# DESIGN_DIR is set only after this file is read
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)../../rtl/decim_coefficients.sv) \
                       $(abspath $(FLOW_DIR)../../rtl/decim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)decim.sdc

# CORNERS
# The flow repairs one corner unless given both. Synthesis keeps the typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The half-band delay lines are 7000 flip-flops in chains, which a 0.1 ns margin
# would fill with hold buffers; the hold rows are still judged at zero slack.
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which makes detailed routing slow.
export MAKE_TRACKS = $(FLOW_DIR)../common/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)../common/fastroute.tcl

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# HOLD REPAIR
export PRE_CTS_TCL = $(FLOW_DIR)repair.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)repair.tcl
