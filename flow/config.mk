export DESIGN_NAME = diptune_cal
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/diptune_cal.sv

# the platform lists sg13g2_lgcp_1 as dont_use, which keeps synthesis and repair from choosing it;
# the RTL instantiates it as the clock gate, and the instance survives to the routed netlist
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export DIPTUNE_SDC = $(SDC_FILE)

# both corners are repaired, not only the typical one
export CORNERS = slow fast

# hold is repaired to 0.15 ns, which the routed parasitics leave positive at the fast corner.
# A margin of 0.25 ns took 143 delay cells where this one takes 9
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# the port budgets follow the clock tree, so timing is repaired once the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# small clock buffers, because at 1 MHz the tree's power counts and its slew hardly does
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler without the platform's decap cells, placed before the detailed route
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
