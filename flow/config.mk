# ------------------------------------------------------------------------------
# config.mk                         ORFS settings for vitreg_cal on sky130hd
# ------------------------------------------------------------------------------

# VITREG_ROOT is the project root, passed in by run_flow.sh.

export DESIGN_NAME     = vitreg_cal
export DESIGN_NICKNAME = vitreg_cal
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(VITREG_ROOT)/rtl/vitreg_cal.sv
export SDC_FILE        = $(VITREG_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

# The logic runs from vin (1.62 to 1.98 V, 0 to 100 C). The slow view lies
# just below that range at its hot end. The fast view is the fastest that the
# kit ships, 30 mV below the top of the range and colder than its cold end.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The die is fixed rather than sized by utilisation so that the power grid
# gets at least two met4 and met5 stripes.
export DIE_AREA        = 0 0 110 110
export CORE_AREA       = 5.52 5.44 104.42 103.36
export PLACE_DENSITY   = 0.45
