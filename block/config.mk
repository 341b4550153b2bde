# ORFS configuration of the block wide_and on sky130hd, with the kolm cells
export DESIGN_NAME = wide_and
export PLATFORM    = sky130hd
include $(dir $(DESIGN_CONFIG))../flow/kolm.mk

export BLOCK_DIR     = $(KOLM_ROOT)/block
export VERILOG_FILES = $(BLOCK_DIR)/wide_and.v
export SDC_FILE      = $(BLOCK_DIR)/wide_and.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
