# ------------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ------------------------------------------------------------------------
# FLOW_DIR and PROJECT_DIR come from flow/run.sh, and so does
# VERILOG_TOP_PARAMS for the fast wake-up variant (WAKE_CYCLES 4).

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sequencer.sdc

# The clock AND, the s3 flop and the NORs of WLEN and SAE_EN are typed to
# kit cells in synthesis, held from the timing repair after the clock tree
# (post_cts.tcl), and checked in the routed netlist.
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/kit_cells.tcl

# ---------------------------------------------------------------- corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Every output drives one or two kit gates in the periphery over a short
# wire, so only the inputs are buffered. A buffer on an output would add a
# stage to each phase line.
export BUFFER_PORTS_ARGS = -inputs

# ---------------------------------------------------------------- clock tree
# Liberty limits fanout to 8, which binds the tree's leaves as well.
# pre_cts.tcl builds a tree only on a clock net with more loads than that.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# ---------------------------------------------------------------- route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
