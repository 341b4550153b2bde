# kolm cells in an ORFS design on sky130hd. Include this file from the
# design's config.mk after PLATFORM is set:
#   include /path/to/kolm/flow/kolm.mk
# The GDS is built, not committed, so run `make views` in the kolm checkout
# first.

KOLM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
include $(KOLM_ROOT)/flow/kolm_cells.mk
export KOLM_ROOT KOLM_CELLS

ifneq ($(PLATFORM),sky130hd)
$(error kolm: the cells are drawn for sky130hd, and PLATFORM is "$(PLATFORM)"; set PLATFORM before including flow/kolm.mk)
endif

# Views. The platform's own corner is tt, so ADDITIONAL_LIBS takes the tt
# Liberty; a design with CORNERS adds KOLM_TT_LIB and KOLM_SS_LIB to its
# corners' lists. The check after CTS reads the kit's ss Liberty with ours.
export KOLM_TT_LIB := $(KOLM_ROOT)/lib/kolm__tt_025C_1v80.lib
export KOLM_SS_LIB := $(KOLM_ROOT)/lib/kolm__ss_100C_1v60.lib
export KOLM_KIT_SS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
ifeq ($(wildcard $(KOLM_KIT_SS_LIB)),)
$(error kolm: no kit Liberty at $(KOLM_KIT_SS_LIB); set PDK_ROOT to the folder that holds sky130A)
endif
KOLM_GDS := $(foreach cell,$(KOLM_CELLS),$(KOLM_ROOT)/build/gds/$(cell).gds)
ifneq ($(filter-out $(wildcard $(KOLM_GDS)),$(KOLM_GDS)),)
$(error kolm: no GDS at $(firstword $(filter-out $(wildcard $(KOLM_GDS)),$(KOLM_GDS))); run "make views" in $(KOLM_ROOT) first)
endif

export ADDITIONAL_LEFS  += $(KOLM_ROOT)/lef/kolm_site.lef $(foreach cell,$(KOLM_CELLS),$(KOLM_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS   += $(KOLM_GDS)
export ADDITIONAL_LIBS  += $(KOLM_TT_LIB)
export ADDITIONAL_SITES += kolm_dbl

# The design instantiates our cells by name. Synthesis and the resizer must
# never pick them, and no step may resize or replace an instance of them.
export DONT_USE_CELLS += $(KOLM_CELLS)

# Hooks. A design with its own script for one of these steps sets the
# variable after this include and sources ours from its script.
#
# The flow erases the hook variables of the other stages before each step,
# so KOLM_HOOK_<variable> carries our script and the variable's final value
# (expanded when the flow runs, after the design's config.mk) to the check
# in every one of our hooks.
define kolm_hook
ifneq ($$(filter-out $(2),$$($(1))),)
$$(error kolm: $(1) is already set to $$($(1)); set it after including flow/kolm.mk, and source $(2) from that script)
endif
export $(1) := $(2)
export KOLM_HOOK_$(1) = $(2) $$($(1))
endef
$(eval $(call kolm_hook,PRE_FLOORPLAN_TCL,$(KOLM_ROOT)/flow/dont_touch.tcl))
$(eval $(call kolm_hook,PRE_PDN_TCL,$(KOLM_ROOT)/flow/pre_pdn.tcl))
$(eval $(call kolm_hook,POST_PDN_TCL,$(KOLM_ROOT)/flow/post_pdn.tcl))
$(eval $(call kolm_hook,PRE_CTS_TCL,$(KOLM_ROOT)/flow/pre_cts.tcl))
$(eval $(call kolm_hook,POST_CTS_TCL,$(KOLM_ROOT)/flow/post_cts.tcl))
