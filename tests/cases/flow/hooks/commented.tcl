# source $::env(KOLM_ROOT)/flow/pre_cts.tcl
puts "own step only"
