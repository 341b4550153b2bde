# Every kolm instance keeps its cell through buffer removal, resizing and
# timing repair. The mark comes off only where a step must reconnect our
# pins (pre_pdn.tcl, pre_cts.tcl) and goes back right after.
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
puts "dont_touch: [mark_kolm_instances 1] kolm instances"

# The nets between our cells keep their mark for the whole flow. Hold repair
# would otherwise buffer a domino X before a footless input that rises ahead
# of its precharge clock, which changes the tree and hides the violation.
set tree_nets [kolm_tree_nets]
foreach net $tree_nets {
    $net setDoNotTouch 1
}
puts "dont_touch: [llength $tree_nets] nets from a kolm X to a kolm data pin"

# The precharge clock nets too. Level 1 must see the same CLKD edge as the
# replica inside the cell, and every footless CLK pin the PCLK edge, so no
# step may buffer them.
set clock_nets [kolm_clock_nets]
foreach net $clock_nets {
    $net setDoNotTouch 1
}
puts "dont_touch: [llength $clock_nets] nets from a precharge clock cell"
