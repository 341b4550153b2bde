# The clock tree builder must not find a clock on any domino X, nor put a
# cell on a precharge clock net
#
#   tclsh scripts/block/check_cts.tcl CTS_LOG NETLIST
#
# CTS_LOG is the ORFS log of the CTS step and NETLIST the routed block's
# Verilog. Exits 1 when a CTS-0041 warning (a clock net with fewer than two
# sinks) names a net that a kolm domino cell's X drives, and when a cell
# sits between a precharge clock cell's CLKD or PCLK and the CLK pins it
# clocks.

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

# Domino X nets that CTS skipped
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

# Every footless CLK pin must hang straight on a precharge clock cell's
# PCLK, and a CLKD or PCLK net may load only kolm CLK pins. The routed
# netlist holds every cell that CTS or a later step added. Returns the
# problems and the number of CLK pins on those nets.
proc check_cts::precharge_clocks {instances} {
    set drivers [netlist::drivers $instances]
    set pins_by_net [netlist::net_pins $instances]

    set problems {}
    set clock_pins 0
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        if {[string match kolm__and3_domino_footless_* $cell]} {
            set net ""
            if {[dict exists $pins CLK]} {
                set net [dict get $pins CLK]
            }
            set sources {}
            if {$net ne "" && [dict exists $drivers $net]} {
                set sources [dict get $drivers $net]
            }
            if {[llength $sources] != 1} {
                lappend problems "$name/CLK has [llength $sources] drivers"
                continue
            }
            lassign [lindex $sources 0] source source_pin
            set source_cell [dict get $instances $source cell]
            if {![string match kolm__domino_pclk_* $source_cell] || $source_pin ne "PCLK"} {
                lappend problems "$name/CLK is driven by $source/$source_pin ($source_cell), not by a PCLK"
            }
        }
        if {![string match kolm__domino_pclk_* $cell]} {
            continue
        }
        foreach pin {CLKD PCLK} {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                continue
            }
            set net [dict get $pins $pin]
            foreach load [dict get $pins_by_net $net] {
                lassign $load sink sink_pin
                if {[netlist::is_output $sink_pin]} {
                    continue
                }
                set sink_cell [dict get $instances $sink cell]
                if {[string match kolm__* $sink_cell] && $sink_pin eq "CLK"} {
                    incr clock_pins
                } else {
                    lappend problems "$name/$pin drives $sink/$sink_pin ($sink_cell) on $net"
                }
            }
        }
    }
    list $problems $clock_pins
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
        set skipped [skipped_nets [read_text $log_path]]
        set instances [netlist::read_file $netlist_path]
        set problems [offending $skipped $instances]
        lassign [precharge_clocks $instances] clock_problems clock_pins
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
    if {[llength $clock_problems] > 0} {
        puts stderr "check_cts: a cell sits between a precharge clock cell and the CLK pins it clocks:"
        foreach problem $clock_problems {
            puts stderr "  $problem"
        }
        return 1
    }
    puts "check_cts: [llength $skipped] nets skipped by CTS, none driven by a domino X"
    foreach item $skipped {
        puts "  [lindex $item 0] ([sink_count [lindex $item 1]])"
    }
    puts "check_cts: every footless CLK pin hangs on a PCLK, and the CLKD and PCLK nets reach $clock_pins kolm CLK pins and nothing else"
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
