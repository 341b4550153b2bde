source $::env(KOLM_ROOT)/flow/my_pre_cts.tcl
