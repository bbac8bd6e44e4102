# Avequad control logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: the slow and fast Liberty come from the kit)
endif

export DESIGN_NAME = avequad_ctrl
export DESIGN_NICKNAME = avequad_ctrl
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/files.f))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep the adders out of ABC's ripple chains
export SYNTH_ARGS = -noabc

# Time and repair both corners
# ss at 1.60 V and -40 C is slower than ss at 1.60 V and 100 C (temperature inversion), and
# ff at 1.95 V and -40 C is the fastest file of the kit.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Fix the one seed and the cores
export OR_SEED = 7
export NUM_CORES ?= 2
