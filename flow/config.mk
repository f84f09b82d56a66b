export DESIGN_NAME = vieko_ctrl
export PLATFORM = ihp-sg13g2

VIEKO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
VIEKO_ROOT := $(abspath $(VIEKO_FLOW)/..)
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# SOURCES
export VERILOG_FILES = $(VIEKO_ROOT)/rtl/vieko_ctrl.sv
export SDC_FILE = $(VIEKO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Only the four-bit ring counters are fast, and repair sizes them. The speed script
# mapped the module to 2,616 cells, area mapping to 2,011.
export ABC_AREA = 1

# LIBERTY
# The kit's own views, newer than the platform's copies
export LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
# The power ring needs 20 um between core and die edge
export DIE_AREA = 0 0 260 260
export CORE_AREA = 20 20 240 240
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The smallest buffer on every level and no dummy loads, because the trees built from
# sg13g2_buf_8 and sg13g2_buf_16 took a third of the routed power. CTS_ARGS replaces
# the flow's own arguments, so the cluster settings are repeated here.
# Liberty limits every net to fanout 8, the clock nets too. At 90 um the root drives
# four buffers, while 130 um and more leave it with 16 or 32 leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-sink_clustering_size 8 -sink_clustering_max_diameter 50 \
	-distance_between_buffers 90 -buf_list sg13g2_buf_1 -dont_use_dummy_load

# REPAIR
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
# Tracks on the cells' grid, which the platform's pitches miss
export MAKE_TRACKS = $(VIEKO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(VIEKO_FLOW)/fastroute.tcl

# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
