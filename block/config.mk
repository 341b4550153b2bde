# ORFS configuration of the block wide_and on sky130hd, with the kolm cells
export DESIGN_NAME = wide_and
export PLATFORM    = sky130hd

export KOLM_ROOT  ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export BLOCK_DIR   = $(KOLM_ROOT)/block

export VERILOG_FILES = $(BLOCK_DIR)/wide_and.v
export SDC_FILE      = $(BLOCK_DIR)/wide_and.sdc

export KOLM_CELLS = kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1 \
                    kolm__and3_domino_footless_1 kolm__and3_static_1
export ADDITIONAL_LEFS  = $(KOLM_ROOT)/lef/kolm_site.lef $(foreach cell,$(KOLM_CELLS),$(KOLM_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS   = $(foreach cell,$(KOLM_CELLS),$(KOLM_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS  = $(KOLM_ROOT)/lib/kolm__tt_025C_1v80.lib
export ADDITIONAL_SITES = kolm_dbl

# The trees are instantiated by hand. Nothing else may use our cells, and
# no step may resize or replace the instances.
export DONT_USE_CELLS += $(KOLM_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(BLOCK_DIR)/pre_cts.tcl
export POST_CTS_TCL      = $(BLOCK_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# pdngen would draw follow-pin rails on the double-height rows too
export PRE_PDN_TCL  = $(BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/post_pdn.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
