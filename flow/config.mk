# ==========================================================================
# config.mk  OpenROAD flow settings of the read sequencer
# ==========================================================================

ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT)/flow/seq.sdc

# own names, since the flow unsets SDC_FILE after synthesis
export SEQ_LOADS_SDC = $(ROOT)/flow/loads.sdc
export SEQ_FLOW_DIR  = $(ROOT)/flow

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.60

# The hand-placed gates stay as written in the RTL: the enable delay and
# the matched wordline and TSTART gates must not be resized or removed.
export POST_SYNTH_TCL    = $(ROOT)/flow/keep.tcl
export DONT_BUFFER_PORTS = 1

# Swapped NAND3 inputs would move the enable off the pin that its check names.
export SKIP_PIN_SWAP = 1

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree stops on non-default rules (ODB-0445), so the tree
# is built without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# --------------------------------------------------------------------------
# Routing and finish
# --------------------------------------------------------------------------

export USE_FILL   = 0
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
