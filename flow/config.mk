# ------------------------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of trim_seq on ihp-sg13g2
# ------------------------------------------------------------------------------------------------
# CHALBIT_ROOT is the project's root, set by flow/flow.tcl.

export DESIGN_NAME     = trim_seq
export DESIGN_NICKNAME = trim_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CHALBIT_ROOT)/rtl/trim_seq.sv
export SDC_FILE      = $(CHALBIT_ROOT)/flow/constraint.sdc
export CHALBIT_SDC   = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55

# Both Liberty corners are repaired, with a hold margin for the 5 % derate of sign-off.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree's repair is run again from POST_CTS_TCL, after the SDC is read with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CHALBIT_ROOT)/flow/post_cts.tcl

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(CHALBIT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CHALBIT_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
