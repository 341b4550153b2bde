# Hold slack at every latch that captures a domino X, in a routed design
#
#   CORNER=tt RESULTS=... DESIGN=... sta -no_init -no_splash -exit scripts/block/latch_hold.tcl
#
# Reads 6_final.v, 6_final.spef and 6_final.sdc from RESULTS with the kit's
# Liberty and ours at CORNER, and prints a line a latch data pin.

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir .. .. flow kolm_interface.tcl]

if {[catch {
    set corner $::env(CORNER)
    set results $::env(RESULTS)
    set libs [dict get {
        tt {sky130_fd_sc_hd__tt_025C_1v80.lib kolm__tt_025C_1v80.lib}
        ss {sky130_fd_sc_hd__ss_100C_1v60.lib kolm__ss_100C_1v60.lib}
    } $corner]
    read_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [lindex $libs 0]]
    read_liberty [file join $script_dir .. .. lib [lindex $libs 1]]
    read_verilog [file join $results 6_final.v]
    link_design $::env(DESIGN)
    read_spef [file join $results 6_final.spef]
    read_sdc [file join $results 6_final.sdc]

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
