# =====================================================================
#  config.mk -- ORFS settings for the SAHRA logic block
# =====================================================================

FLOW_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR   := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = sahra_logic
export DESIGN_NICKNAME    = sahra_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sahra_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
# Setup is repaired to 0.1 ns, so the selects keep margin after routing.
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# floorplan
# The platform grid's 27 um strap pitch needs this width, 30 um stops at PDN-0185.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.40

# placement and clock tree
# The selects drive the switch drivers straight, so the ports get no buffers.
# repair_timing after the tree stops with ODB-0445 unless the tree has no NDR.
# The tree starts at the register's inverted clock, so p2 reaches the select
# gates unbuffered.
export DONT_BUFFER_PORTS  = 1
export PRE_CTS_TCL        = $(FLOW_DIR)/pre_cts.tcl
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets p2_fall
