# ORFS design configuration of icefall_sense_rx, the receiver of the comparator's flag, on
# ihp-sg13g2. Run by flow/run.py as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/flow/config.mk WORK_HOME=<out> NUM_CORES=2 finish
# Every output goes under WORK_HOME (logs/, objects/, reports/, results/); nothing is written
# into $FLOW_HOME or into flow/.
# Settings marked "closing" follow the sign-off's notes on this kit ('signoff help closing').

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = icefall_sense_rx
export DESIGN_NICKNAME = icefall_sense_rx
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/icefall_sense_rx.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# The SDC again after the clock tree (post_cts.tcl): SDC_FILE is unset by that stage.
export ICEFALL_RX_SDC = $(FLOW_DIR)/constraint.sdc

# SystemVerilog through yosys's built-in slang frontend (read_slang), not read_verilog -sv.
export SYNTH_HDL_FRONTEND = slang

# closing: repair both corners, not only the typical library. The kit's stdcell views only.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# closing: hold repaired to 0.1 ns over the SDC's 0.05 ns hold uncertainty.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 60 cells, so the size is set by the power ring, which wants a core of
# 100 um or more, 20 um inside the die (ring: 4.5 um offset + 2 x 5 um straps + 2 um gap).
# The core is given on the cells' grid (sites of 0.48 um, rows of 3.78 um from the die's
# origin), else the floorplan snaps it: 210 sites (100.80 um) by 27 rows (102.06 um).
export DIE_AREA  = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74

# closing: the platform's tracks miss the cells' grid (site 0.48 x 3.78 um).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
# closing: layer adjustment 0.3 on Metal2 to Metal5 in place of the platform's 0.05.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# closing: the Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# closing: port budgets follow the built tree. The flow's own post-CTS repair is skipped and
# post_cts.tcl re-reads the SDC against the tree, then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# closing: plain fill only; the platform's decap_4 and decap_8 can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two cores: the machine is shared.
export NUM_CORES = 2
