# A user's design that sets its own don't-use list after the include, which
# replaces the fragment's list. KOLM_CHECKOUT is the kolm checkout, given on
# the command line.
export DESIGN_NAME = synth_and4
export PLATFORM    = sky130hd
include $(KOLM_CHECKOUT)/flow/kolm.mk
export DONT_USE_CELLS = sky130_fd_sc_hd__probe_p_8

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))synth_and4.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))synth_and4.sdc
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
