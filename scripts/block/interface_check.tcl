# The latch check after CTS against OpenSTA's report of the same hold path,
# on the routed block at ss
#
#   RESULTS=... sta -no_init -no_splash -exit scripts/block/interface_check.tcl
#
# For every latch that captures a domino X, the check's four figures must
# agree with report_checks within 1 ps, or the script exits 1.

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. flow kolm_interface.tcl]
source [file join $script_dir interface_paths.tcl]
source [file join $script_dir routed.tcl]

set tolerance 0.001

if {[catch {
    routed::load ss $::env(RESULTS) wide_and
    set_propagated_clock [all_clocks]

    set figures [kolm_interface::gather]
    if {[llength $figures] == 0} {
        error "no latch captures a domino X"
    }
    set failed 0
    foreach entry $figures {
        dict with entry {}
        set text [kolm_interface::report report_checks -path_delay min \
            -fall_from [get_pins $clock_pin] -fall_to [get_pins $data] \
            -format full_clock_expanded -digits 4]
        set report [interface_paths::figures $text $clock_pin $output $gate]
        lassign [interface_paths::compare $entry $report $tolerance] lines differ
        puts "$gate after $clock_pin (ss):"
        foreach line $lines {
            puts "  $line"
        }
        if {[llength $differ] > 0} {
            puts "  differ by more than [expr {$tolerance * 1000}] ps: [join $differ {, }]"
            set failed 1
        }
    }
    if {$failed} {
        error "the check and report_checks disagree"
    }
    puts "interface cross-check: [llength $figures] latches, every figure within [expr {$tolerance * 1000}] ps of report_checks"
} message]} {
    puts stderr "interface_check: $message"
    exit 1
}
exit 0
