# Each tree of the routed block holds its own 13 cells, and no other kolm
# instance exists
#
#   tclsh scripts/block/check_trees.tcl NETLIST
#
# NETLIST is the routed block's Verilog. Exits 1 when an instance is missing,
# has another cell, or is not one that the trees name.

package require Tcl 8.6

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
    foreach replica {replica2a replica2b replica3a replica3b} {
        dict set cells footless_and.$replica kolm__and3_domino_keeper_1
    }
    return $cells
}

# kolm instances of a Verilog netlist: escaped names lose their backslash
proc check_trees::instances {text} {
    set found {}
    foreach {- cell name} [regexp -all -inline -line {^\s*(kolm__\w+)\s+\\?(\S+)\s*\(} $text] {
        if {[dict exists $found $name]} {
            error "instance $name appears twice"
        }
        dict set found $name $cell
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
    if {[catch {compare [expected] [instances $text]} problems]} {
        puts stderr "check_trees: $problems"
        return 1
    }
    if {[llength $problems] > 0} {
        puts stderr "check_trees: [join $problems {; }]"
        return 1
    }
    puts "check_trees: every tree holds its 13 cells, with [dict size [expected]] kolm instances in all"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_trees::main $argv]
}
