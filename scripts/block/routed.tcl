# A routed design from an ORFS results folder, read by OpenSTA at one corner
# with the kit's Liberty and ours

namespace eval routed {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc routed::load {corner results design} {
    variable root
    set libs [dict get {
        tt {sky130_fd_sc_hd__tt_025C_1v80.lib kolm__tt_025C_1v80.lib}
        ss {sky130_fd_sc_hd__ss_100C_1v60.lib kolm__ss_100C_1v60.lib}
    } $corner]
    define_corners $corner
    read_liberty -corner $corner [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [lindex $libs 0]]
    read_liberty -corner $corner [file join $root lib [lindex $libs 1]]
    read_verilog [file join $results 6_final.v]
    link_design $design
    read_spef [file join $results 6_final.spef]
    read_sdc [file join $results 6_final.sdc]
}
