export DESIGN_NAME = mbaro_seq
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)
HD_LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# The RTL uses typedef enum and size casts, so it is read by slang rather than read_verilog.
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/mbaro_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS
# The kit has no Liberty at 125 C, so the slow corner is ss at 100 C and 1.60 V, and the fast
# corner ff at -40 C and 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export NUM_CORES = 2
