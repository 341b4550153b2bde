# A user's ORFS design that takes the kolm cells through the library's
# fragment alone. KOLM_CHECKOUT is the kolm checkout, given on the command line.
export DESIGN_NAME = user_and
export PLATFORM    = sky130hd
include $(KOLM_CHECKOUT)/flow/kolm.mk

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))user_and.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))user_and.sdc
# the smallest core that takes the platform's met5 straps
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# The latch and the keeper cell sit on different leaves of the clock tree,
# so every step after synthesis times both corners
export CORNERS      = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(KOLM_TT_LIB)
export SS_LIB_FILES = $(KOLM_KIT_SS_LIB) $(KOLM_SS_LIB)
