# ============================================================================
# config.mk    OpenROAD flow settings of the encoder
# ============================================================================

PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = tdc_encoder
export DESIGN_NICKNAME    = tdc_encoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tdc_encoder.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/tdc_encoder.sdc
export SYNTH_HDL_FRONTEND = slang
export ENCODER_SDC        = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# The flow takes the synthesis clock period from the SDC's -period, which is
# in ns, where ABC wants ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# The ones count is mapped by ABC rather than to the kit's full adders, and
# the three-input XOR cells are kept out. Each of those is over 1 ns at the
# slow corner, where the count must settle within STOP's 5 ns high phase.
# Leaving out synth's generic ABC pass (-noabc) gave a shorter count too.
export ADDER_MAP_FILE :=
export SYNTH_ARGS      = -noabc
export DONT_USE_CELLS += sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
                         sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# Step hooks
# ----------------------------------------------------------------------------
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/global_route_post.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report_post.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 1
