export DESIGN_NAME = megring_dsp
export PLATFORM    = ihp-sg13g2

PDK_ROOT ?= /opt/pdk

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/megring_decode.sv \
                       $(ROOT_DIR)/rtl/megring_ringphase.sv \
                       $(ROOT_DIR)/rtl/megring_sinc2.sv \
                       $(ROOT_DIR)/rtl/megring_dsp.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export MEGRING_SDC   = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The kit's own Liberty, which sign-off reads too, in place of the platform's older copy.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
