# ctrl flow configuration

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_CELLS       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

# Place the project's own gate netlist, the one the converter benches simulate,
# so the flow's synthesis is skipped
export SYNTH_NETLIST_FILES = $(WORK_HOME)/ctrl.v
export SDC_FILE            = $(FLOW_DESIGN_DIR)/ctrl.sdc

# Repair and time at the kit's slow and fast Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and routing grid. At 40 % the core is too narrow for the
# platform's TopMetal2 straps.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Keep the Liberty fanout limit of 8 on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold with a small margin, since the router and extraction move it
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Leave the decap cells out of the fill, because fill is placed after detailed
# routing and the router never checks it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fix the detailed router's seed
export OR_SEED = 42
