# ============================================================================
# config.mk : conversion control through the stock OpenROAD flow
# ============================================================================
export DESIGN_NAME         = conversion_control
export DESIGN_NICKNAME     = nyapeakslope_control
export PLATFORM            = ihp-sg13g2

export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/conversion_control.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# Slow and fast corners, both repaired
export FLOW_VARIANT        = corners
export CORNERS             = slow fast
export HOLD_SLACK_MARGIN   = 0.1

# A core of 200 um leaves room for the TopMetal1 straps of the power grid.
export DIE_AREA            = 0 0 240 240
export CORE_AREA           = 20 20 220 220
export PLACE_DENSITY       = 0.6

export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
