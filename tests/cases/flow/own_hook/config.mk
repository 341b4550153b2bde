# The user's design of ../user_and with a PRE_CTS_TCL of its own that does
# not source the library's
export DESIGN_NAME = user_and
export PLATFORM    = sky130hd
include $(KOLM_CHECKOUT)/flow/kolm.mk
export PRE_CTS_TCL = $(dir $(DESIGN_CONFIG))pre_cts.tcl

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))../user_and/user_and.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))../user_and/user_and.sdc
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
