# Run a bench deck outside signoff, on a given netlist at one corner
#
#   tclsh scripts/bench/run_deck.tcl CORNER NETLIST DECK FOLDER
#
# Writes FOLDER/run.sp (the deck's title, the kit's models at the corner, the
# corner's temperature and vdd, the netlist, then the rest of the deck) and
# FOLDER/run.log. $ROOT in the deck becomes the project root, as signoff does,
# which is the current folder when run from the command line. Exits 1 when
# ngspice fails or reports an error.

package require Tcl 8.6

namespace eval run_deck {
    variable corners {
        tt {section tt temp 25 vdd 1.8}
        ss {section ss temp 100 vdd 1.6}
    }
}

# The kit's root: PDK_ROOT, or /opt/pdk when it is not set
proc run_deck::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc run_deck::write {corner netlist deck folder {root ""}} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    foreach path [list $netlist $deck] {
        if {![file readable $path]} {
            error "no file $path"
        }
    }
    set models [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no models $models"
    }

    if {$root eq ""} {
        set root [pwd]
    }
    set channel [open $deck r]
    set lines [split [string map [list {$ROOT} [file normalize $root]] [read $channel]] \n]
    close $channel
    set settings [dict get $corners $corner]

    file mkdir $folder
    set output [open [file join $folder run.sp] w]
    puts $output [lindex $lines 0]
    puts $output "* run at $corner by scripts/bench/run_deck.tcl"
    puts $output ".lib $models [dict get $settings section]"
    puts $output ".temp [dict get $settings temp]"
    puts $output ".param vdd=[dict get $settings vdd]"
    puts $output ".include [file normalize $netlist]"
    puts $output [join [lrange $lines 1 end] \n]
    close $output
}

proc run_deck::run {folder} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    set log [file join $folder run.log]
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported an error in $log: $line"
        }
    }
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh run_deck.tcl CORNER NETLIST DECK FOLDER"
        exit 2
    }
    lassign $argv corner netlist deck folder
    if {[catch {
        run_deck::write $corner $netlist $deck $folder
        run_deck::run $folder
    } message]} {
        puts stderr "run_deck: $message"
        exit 1
    }
}
