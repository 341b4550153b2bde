# Mark the kolm instances again once the clock tree is built, also where the
# design skips the repair after CTS
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
puts "dont_touch after CTS: [mark_kolm_instances 1] kolm instances"

# Every latch that captures a domino X must close before the X falls,
# judged at ss. The repair after CTS cannot mend this hold, because the
# latch borrows time and its setup slack is zero.
source [file join [file dirname [info script]] kolm_interface.tcl]
kolm_interface::run [file join $::env(OBJECTS_DIR) kolm_interface]
