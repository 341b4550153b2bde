# The clock tree builder must not find a clock on any domino X
#
#   tclsh scripts/block/check_cts.tcl CTS_LOG NETLIST
#
# CTS_LOG is the ORFS log of the CTS step and NETLIST the routed block's
# Verilog. Exits 1 when a CTS-0041 warning (a clock net with fewer than two
# sinks) names a net that a kolm domino cell's X drives.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval check_cts {}

# Nets that CTS skipped, as {net sinks}, in the order of the log. OpenROAD
# escapes the brackets of a name with a backslash, and the netlist does not.
proc check_cts::skipped_nets {text} {
    if {![regexp -line {^\[INFO CTS-0008\] TritonCTS found [0-9]+ clock nets\.$} $text]} {
        error "no clock tree synthesis in the log (no CTS-0008 line)"
    }
    set skipped {}
    foreach line [split $text \n] {
        if {![string match *CTS-0041* $line]} {
            continue
        }
        if {![regexp {^\[WARNING CTS-0041\] Net "([^"]+)" has ([0-9]+) sinks\. Skipping\.\.\.$} $line -> net sinks]} {
            error "cannot read the line: $line"
        }
        lappend skipped [list [string map {\\ {}} $net] $sinks]
    }
    return $skipped
}

# Net to the domino instance whose X drives it
proc check_cts::domino_outputs {instances} {
    set found {}
    dict for {name instance} $instances {
        set pins [dict get $instance pins]
        if {[string match kolm__* [dict get $instance cell]] && [dict exists $pins CLK]
                && [dict exists $pins X] && [dict get $pins X] ne ""} {
            dict set found [dict get $pins X] $name
        }
    }
    return $found
}

proc check_cts::offending {skipped instances} {
    set outputs [domino_outputs $instances]
    set problems {}
    foreach item $skipped {
        lassign $item net sinks
        if {[dict exists $outputs $net]} {
            set driver [dict get $outputs $net]
            lappend problems "$net ([sink_count $sinks]) is driven by $driver/X ([dict get $instances $driver cell])"
        }
    }
    return $problems
}

proc check_cts::sink_count {sinks} {
    expr {$sinks == 1 ? "1 sink" : "$sinks sinks"}
}

proc check_cts::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh check_cts.tcl CTS_LOG NETLIST"
        return 2
    }
    lassign $arguments log_path netlist_path
    if {[catch {
        if {![file readable $log_path]} {
            error "no CTS log $log_path"
        }
        set channel [open $log_path r]
        set text [read $channel]
        close $channel
        set skipped [skipped_nets $text]
        set problems [offending $skipped [netlist::read_file $netlist_path]]
    } message]} {
        puts stderr "check_cts: $message"
        return 1
    }
    if {[llength $problems] > 0} {
        puts stderr "check_cts: CTS found a clock on the output of a domino cell:"
        foreach problem $problems {
            puts stderr "  $problem"
        }
        return 1
    }
    puts "check_cts: [llength $skipped] nets skipped by CTS, none driven by a domino X"
    foreach item $skipped {
        puts "  [lindex $item 0] ([sink_count [lindex $item 1]])"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_cts::main $argv]
}
