# Each tree of the routed block holds its own 13 AND3 cells, the footless
# tree its two precharge clock cells too, no other kolm instance exists, and
# nothing was put between the cells
#
#   tclsh scripts/block/check_trees.tcl NETLIST
#
# NETLIST is the routed block's Verilog. Exits 1 when an instance is missing,
# has another cell, or is not one that the trees name, or when a kolm data
# pin is driven by anything but a launch flop, a kolm X or a constant.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval check_trees {}

# Instance name to cell, for every kolm instance the block must hold
proc check_trees::expected {} {
    set cells {}
    foreach {tree cell} {
        static_and           kolm__and3_static_1
        keeper_and.keeper    kolm__and3_domino_keeper_1
        inner_and.inner      kolm__and3_domino_inner_precharge_1
    } {
        for {set i 0} {$i < 9} {incr i} {
            dict set cells "$tree.level1\[$i\].cell" $cell
        }
        for {set i 0} {$i < 3} {incr i} {
            dict set cells "$tree.level2\[$i\].cell" $cell
        }
        dict set cells "$tree.level3" $cell
    }
    for {set i 0} {$i < 9} {incr i} {
        dict set cells "footless_and.level1\[$i\].cell" kolm__and3_domino_keeper_1
    }
    for {set i 0} {$i < 3} {incr i} {
        dict set cells "footless_and.level2\[$i\].cell" kolm__and3_domino_footless_1
    }
    dict set cells footless_and.level3 kolm__and3_domino_footless_1
    dict set cells footless_and.pclk2 kolm__domino_pclk_1
    dict set cells footless_and.pclk3 kolm__domino_pclk_1
    return $cells
}

# Instance name to cell for the kolm instances of a parsed netlist
proc check_trees::instances {parsed} {
    set found {}
    dict for {name instance} $parsed {
        if {[string match kolm__* [dict get $instance cell]]} {
            dict set found $name [dict get $instance cell]
        }
    }
    return $found
}

proc check_trees::compare {expected found} {
    set problems {}
    dict for {name cell} $expected {
        if {![dict exists $found $name]} {
            lappend problems "$name is missing"
        } elseif {[dict get $found $name] ne $cell} {
            lappend problems "$name is [dict get $found $name], not $cell"
        }
    }
    dict for {name cell} $found {
        if {![dict exists $expected $name]} {
            lappend problems "$name ($cell) is not in any tree"
        }
    }
    return $problems
}

# Every A, B and C of a kolm instance, with what drives it if that is not
# allowed
proc check_trees::data_drivers {instances} {
    set drivers [netlist::drivers $instances]
    set problems {}
    dict for {name instance} $instances {
        if {![string match kolm__and3_* [dict get $instance cell]]} {
            continue
        }
        set pins [dict get $instance pins]
        foreach pin {A B C} {
            set net ""
            if {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
            }
            if {$net eq ""} {
                lappend problems "$name/$pin is open"
                continue
            }
            if {[netlist::is_constant $net]} {
                continue
            }
            if {![dict exists $drivers $net]} {
                lappend problems "$name/$pin: no cell drives $net"
                continue
            }
            set net_drivers [dict get $drivers $net]
            if {[llength $net_drivers] > 1} {
                lappend problems "$name/$pin: $net has [llength $net_drivers] drivers"
                continue
            }
            lassign [lindex $net_drivers 0] driver driver_pin
            set cell [dict get $instances $driver cell]
            if {![allowed_driver $driver $cell $driver_pin]} {
                lappend problems "$name/$pin is driven by $driver/$driver_pin ($cell)"
            }
        }
    }
    return $problems
}

proc check_trees::allowed_driver {name cell pin} {
    if {[string match kolm__* $cell]} {
        return [expr {$pin eq "X"}]
    }
    if {[string match sky130_fd_sc_hd__conb_* $cell]} {
        return [expr {$pin in {HI LO}}]
    }
    expr {[string match sky130_fd_sc_hd__df* $cell] && $pin eq "Q"
        && [string match {launch\[*} $name]}
}

proc check_trees::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh check_trees.tcl NETLIST"
        return 2
    }
    set path [lindex $arguments 0]
    if {![file readable $path]} {
        puts stderr "check_trees: no netlist $path"
        return 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {
        set parsed [netlist::parse $text]
        set problems [compare [expected] [instances $parsed]]
        lappend problems {*}[data_drivers $parsed]
    } message]} {
        puts stderr "check_trees: $message"
        return 1
    }
    if {[llength $problems] > 0} {
        puts stderr "check_trees: [join $problems {; }]"
        return 1
    }
    puts "check_trees: every tree holds its 13 AND3 cells, and the footless tree its two precharge clock cells, with [dict size [expected]] kolm instances in all"
    puts "check_trees: every kolm data pin is driven by a launch flop, a kolm X or a constant"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_trees::main $argv]
}
