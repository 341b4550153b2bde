# The clock tree builder takes the domino CLK pins as sinks and reconnects
# them to its leaves, which a don't-touch instance refuses, so the mark comes
# off for clock tree synthesis. The flow's timing repair runs later in the
# same step, so its helper is wrapped to put the mark back first: repair
# still sizes and buffers the design's own cells, and never ours.
source [file join [file dirname [info script]] kolm_instances.tcl]
kolm_check_hooks [array get ::env]
puts "dont_touch lifted for CTS: [mark_kolm_instances 0] kolm instances"

# The clock tree builder takes CLKD and PCLK for clock nets of their own and
# would buffer them, which delays level 1 against the replica and the
# footless CLK pins against PCLK
set clock_net_names [lmap net [kolm_clock_nets] {$net getName}]
if {[llength $clock_net_names] > 0} {
    set_cts_config -skip_nets $clock_net_names
}
puts "pre_cts: CTS skips [llength $clock_net_names] nets from a precharge clock cell"

if {[llength [info commands ::kolm_flow_repair_timing_helper]] == 0} {
    rename ::repair_timing_helper ::kolm_flow_repair_timing_helper
    proc ::repair_timing_helper {args} {
        puts "dont_touch before repair: [mark_kolm_instances 1] kolm instances"
        ::kolm_flow_repair_timing_helper {*}$args
    }
}
