# icefall_sense_rx ORFS configuration

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# design
export DESIGN_NAME     = icefall_sense_rx
export DESIGN_NICKNAME = icefall_sense_rx
export PLATFORM        = ihp-sg13g2

# sources and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/icefall_sense_rx.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# The SDC again for post_cts.tcl, since SDC_FILE is unset by that stage.
export ICEFALL_RX_SDC = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through yosys's slang frontend
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns, over the SDC's 0.05 ns hold uncertainty
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring sets the size, since it wants a core of 100 um or more, 20 um inside the die.
# The core is given on the cells' grid (sites of 0.48 um, rows of 3.78 um from the die's
# origin), else the floorplan snaps it: 210 sites by 27 rows.
export DIE_AREA  = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the clock tree in post_cts.tcl
# The flow's own post-CTS repair is skipped, so that the port budgets follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# plain fill only, since the platform's decap_4 and decap_8 can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two cores of the shared machine
export NUM_CORES = 2
