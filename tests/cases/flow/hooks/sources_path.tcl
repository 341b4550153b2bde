puts "own step first"
source $::env(KOLM_ROOT)/flow/pre_cts.tcl
