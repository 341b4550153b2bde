# Every kolm instance keeps its cell through buffer removal, resizing and
# timing repair. The mark comes off only where a step must reconnect our
# pins (pre_pdn.tcl, pre_cts.tcl) and goes back right after.
source [file join [file dirname [info script]] kolm_instances.tcl]
puts "dont_touch: [mark_kolm_instances 1] kolm instances"
