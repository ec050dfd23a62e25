#==============================================================================
# config.mk    Trim logic in the stock OpenROAD flow
#==============================================================================

export DESIGN_NAME     = qs_trim
export DESIGN_NICKNAME = qs_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(QS_ROOT)/rtl/qs_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(QS_ROOT)/flow/qs_trim/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# both corners repaired, with hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export USE_FILL = 1

# tracks on the cells' grid, so detailed routing converges quickly
export MAKE_TRACKS   = $(QS_ROOT)/flow/qs_trim/make_tracks.tcl
export FASTROUTE_TCL = $(QS_ROOT)/flow/qs_trim/fastroute.tcl
