# Mark the kolm instances again once the clock tree is built, also where the
# design skips the repair after CTS
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
puts "dont_touch after CTS: [mark_kolm_instances 1] kolm instances"
