# ==============================================================================
# config.mk -- OpenROAD flow settings of mudsense_ctl
# ==============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = mudsense_ctl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/mudsense_ctl.sv
export SDC_FILE           = $(FLOW_DIR)/mudsense_ctl.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES = 2
export OR_SEED   = 7

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# VOUT is 1.746 to 1.854 V over -40 to 85 C. At 1.60 V some paths are
# slower cold than hot, so neither 1.60 V view bounds the other end of the
# range. The slow view is taken at 1.44 V and -40 C, where every path of the
# routed controller arrives later than at both ss 1.60 V views. The fast view
# at 1.95 V and -40 C lies above the range, and every hold path arrives
# earlier there than at ff 1.95 V and 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# a fixed core wide enough for two straps of the platform's met4 and met5 grid
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
