# The clock tree builder takes the domino CLK pins as sinks and must
# reconnect them to its leaves, so the mark comes off for CTS alone. The
# flow's repair_timing after CTS is skipped (SKIP_CTS_REPAIR_TIMING).
source [file join [file dirname [info script]] kolm_instances.tcl]
puts "dont_touch lifted for CTS: [mark_kolm_instances 0] kolm instances"
