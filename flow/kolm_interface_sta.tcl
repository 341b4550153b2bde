# OpenSTA run of the latch check at ss, started by kolm_interface::run
#
#   KOLM_INTERFACE=FOLDER KOLM_INTERFACE_DESIGN=NAME KOLM_INTERFACE_LIBS="..." sta -no_init -no_splash -exit kolm_interface_sta.tcl
#
# FOLDER holds design.v, design.sdc and design.spef, and gets figures.tcl.

source [file join [file dirname [file normalize [info script]]] kolm_interface.tcl]

if {[catch {
    set folder $::env(KOLM_INTERFACE)
    foreach library $::env(KOLM_INTERFACE_LIBS) {
        read_liberty $library
    }
    read_verilog [file join $folder design.v]
    link_design $::env(KOLM_INTERFACE_DESIGN)
    read_spef [file join $folder design.spef]
    read_sdc [file join $folder design.sdc]

    # The clock tree is built, so no clock may stay ideal
    set_propagated_clock [all_clocks]

    set figures [kolm_interface::gather]
    set channel [open [file join $folder figures.tcl] w]
    puts $channel [list figures $figures]
    close $channel
} message]} {
    puts stderr "kolm interface check: $message"
    exit 1
}
exit 0
