# ORFS design configuration of the control logic, run by flow/run.sh

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(PROJECT_DIR)/build/flow/orfs

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/ctrl.sdc

# Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
# The platform's power ring lies outside the core and needs 20 um of die
# around it. Below about 54 um of core, its TopMetal straps no longer fit
# (PDN-0185). The corners sit on the site and row grid (0.48 by 3.78 um).
export DIE_AREA = 0 0 100.8 105.84
export CORE_AREA = 20.16 22.68 80.64 83.16
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.05


# Clock tree
# Liberty limits every net to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Fill
# Decap cells break rule M1.b, so we fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 4
