# Hold slack at every latch that captures a domino X, in a routed design
#
#   CORNER=tt RESULTS=... DESIGN=... sta -no_init -no_splash -exit scripts/block/latch_hold.tcl
#
# Reads 6_final.v, 6_final.spef and 6_final.sdc from RESULTS with the kit's
# Liberty and ours at CORNER, and prints a line a latch data pin.

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. flow kolm_interface.tcl]
source [file join $script_dir routed.tcl]

if {[catch {
    set corner $::env(CORNER)
    routed::load $corner $::env(RESULTS) $::env(DESIGN)

    set pins {}
    foreach capture [kolm_interface::captures] {
        foreach pin [lindex $capture 1] {
            if {[get_full_name $pin] ni [lmap seen $pins {get_full_name $seen}]} {
                lappend pins $pin
            }
        }
    }
    if {[llength $pins] == 0} {
        error "no latch captures a domino X"
    }
    foreach pin $pins {
        set ends [find_timing_paths -to $pin -path_delay min -group_path_count 1 -endpoint_path_count 1]
        if {[llength $ends] != 1} {
            error "[get_full_name $pin] has no hold check"
        }
        puts [format "hold slack %s %+.3f ns (%s)" [get_full_name $pin] [get_property [lindex $ends 0] slack] $corner]
    }
} message]} {
    puts stderr "latch_hold: $message"
    exit 1
}
exit 0
