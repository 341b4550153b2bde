# The block's constraints with the clock propagated, as after CTS
source $::env(KOLM_ROOT)/block/wide_and.sdc
set_propagated_clock [all_clocks]
