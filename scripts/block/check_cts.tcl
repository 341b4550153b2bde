# The clock tree builder must not find a clock on any domino X
#
#   tclsh scripts/block/check_cts.tcl CTS_LOG NETLIST SDC
#
# CTS_LOG is the ORFS log of the CTS step, NETLIST the routed block's
# Verilog and SDC its constraints. Exits 1 when a CTS-0041 warning (a clock
# net with fewer than two sinks) names a net that a kolm domino cell's X
# drives, unless the SDC makes that X the root of a generated clock. Those
# roots are listed apart.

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

# Instances whose X the SDC makes a generated clock
proc check_cts::clock_roots {text} {
    set roots {}
    foreach line [split $text \n] {
        if {![string match create_generated_clock* [string trim $line]]} {
            continue
        }
        if {![regexp {\[get_pins \{?([^\]\}]+)/X\}?\]\s*$} $line -> instance]} {
            error "cannot read the generated clock: $line"
        }
        lappend roots $instance
    }
    return $roots
}

# Domino X nets that CTS skipped: those with no clock of their own, and
# those that are generated clock roots
proc check_cts::offending {skipped instances {roots {}}} {
    set outputs [domino_outputs $instances]
    set problems {}
    set declared {}
    foreach item $skipped {
        lassign $item net sinks
        if {![dict exists $outputs $net]} {
            continue
        }
        set driver [dict get $outputs $net]
        set text "$net ([sink_count $sinks]) is driven by $driver/X ([dict get $instances $driver cell])"
        if {$driver in $roots} {
            lappend declared $text
        } else {
            lappend problems $text
        }
    }
    list $problems $declared
}

proc check_cts::sink_count {sinks} {
    expr {$sinks == 1 ? "1 sink" : "$sinks sinks"}
}

proc check_cts::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh check_cts.tcl CTS_LOG NETLIST SDC"
        return 2
    }
    lassign $arguments log_path netlist_path sdc_path
    if {[catch {
        foreach {path what} [list $log_path "CTS log" $sdc_path SDC] {
            if {![file readable $path]} {
                error "no $what $path"
            }
        }
        set skipped [skipped_nets [read_text $log_path]]
        set roots [clock_roots [read_text $sdc_path]]
        lassign [offending $skipped [netlist::read_file $netlist_path] $roots] problems declared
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
    puts "check_cts: [llength $skipped] nets skipped by CTS, none driven by a domino X without a clock of its own"
    foreach item $skipped {
        puts "  [lindex $item 0] ([sink_count [lindex $item 1]])"
    }
    if {[llength $declared] > 0} {
        puts "check_cts: generated clock roots on a domino X that CTS skipped (open in signoff/pending):"
        foreach text $declared {
            puts "  $text"
        }
    }
    return 0
}

proc check_cts::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_cts::main $argv]
}
