# Timing report of the routed block wide_and at tt and ss
#
#   tclsh scripts/block/sta_report.tcl REPORT RUN_NAME FIGURES...
#
# FIGURES are the files that scripts/block/sta_corner.tcl writes, one for
# each corner. RUN_NAME names the run in the report.

package require Tcl 8.6

namespace eval sta_report {
    variable trees {static keeper {inner precharge} footless}
    variable keys {edge latest setup borrowed earliest hold delay cells area
        footed_setup footless_setup footless_hold}
}

# One corner's figures, checked for every tree and figure
proc sta_report::read_figures {path} {
    variable trees
    variable keys
    if {![file readable $path]} {
        error "no figures $path"
    }
    set channel [open $path r]
    set figures [string trim [read $channel]]
    close $channel
    if {[catch {dict get $figures corner} corner] || [catch {dict get $figures trees} found]} {
        error "$path: no corner or trees"
    }
    foreach tree $trees {
        if {![dict exists $found $tree]} {
            error "$path: no figures for the $tree tree"
        }
        foreach key $keys {
            if {![dict exists $found $tree $key]} {
                error "$path: no $key for the $tree tree"
            }
            set value [dict get $found $tree $key]
            if {$key ne "edge" && $value ne "" && ![string is double -strict $value]} {
                error "$path: $key of the $tree tree is $value"
            }
        }
    }
    return $figures
}

proc sta_report::signed {value} {
    if {$value eq ""} {
        return none
    }
    format %+.3f $value
}

# Every negative slack, as a phrase
proc sta_report::negatives {corners} {
    variable trees
    set found {}
    foreach figures $corners {
        set corner [dict get $figures corner]
        foreach tree $trees {
            foreach {key label} {
                setup "setup at the latch" hold "hold at the latch"
                footed_setup "setup_rising on the footed inputs"
                footless_setup "setup_falling on the footless inputs"
                footless_hold "hold_rising on the footless inputs"
            } {
                set value [dict get $figures trees $tree $key]
                if {$value ne "" && $value < 0} {
                    lappend found "$label of the $tree tree at $corner ([signed $value] ns)"
                }
            }
        }
    }
    return $found
}

proc sta_report::markdown {run corners} {
    variable trees
    set lines [list "# wide_and: timing of the routed block" "" \
        "Written by scripts/block/sta_report.tcl from the OpenSTA runs of" \
        "scripts/block/sta_corner.tcl in the $run. The routed netlist and" \
        "its tt parasitics are timed with the kit's Liberty and ours at a 5 ns" \
        "clock, one corner to an OpenSTA process. Times and slacks are in ns." ""]

    lappend lines "## Latch paths" "" \
        "| corner | tree | latest arrival at the latch | setup slack | borrowed | earliest arrival | hold slack |" \
        "|---|---|---|---|---|---|---|"
    foreach figures $corners {
        foreach tree $trees {
            set row [dict get $figures trees $tree]
            lappend lines "| [dict get $figures corner] | $tree | [dict get $row latest] | [dict get $row setup]\
                | [dict get $row borrowed] | [dict get $row earliest] | [dict get $row hold] |"
        }
    }
    lappend lines "" \
        "Arrivals are in ns after clk rises. A latch open while clk is high lends" \
        "the late paths time, so their setup slack is zero with the time borrowed" \
        "beside it." ""

    lappend lines "## Trees" "" \
        "| corner | tree | kolm cells | area (um2) | reference edge | edge to latch D | footed setup slack | footless setup slack | footless hold slack |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach figures $corners {
        foreach tree $trees {
            set row [dict get $figures trees $tree]
            lappend lines "| [dict get $figures corner] | $tree | [dict get $row cells] | [dict get $row area]\
                | clk [dict get $row edge] | [dict get $row delay] | [signed [dict get $row footed_setup]]\
                | [signed [dict get $row footless_setup]] | [signed [dict get $row footless_hold]] |"
        }
    }
    lappend lines "" \
        "The cells and area are every kolm instance of the tree, each with its" \
        "cell's Liberty area. The footless tree counts its two precharge clock" \
        "cells." "" \
        "The edge to latch D is the latest arrival at the tree's latch input on a" \
        "path launched by the reference edge of clk, less the time of that edge," \
        "with the clock tree's delay to the launching cells included. The static" \
        "tree starts at the clk fall that launches the flops, and the domino trees" \
        "at the clk rise that starts the evaluate." "" \
        "The slack columns are the worst of the constraint arcs on the inputs of" \
        "the tree's domino cells. Footed setup is the setup_rising check on a" \
        "keeper or inner precharge cell (an input falls before CLK rises)." \
        "Footless setup is the setup_falling check on a footless cell (an input" \
        "falls before its own CLK falls, in the same cycle through flow/kolm.sdc)," \
        "and footless hold is its hold_rising check (an input rises only after" \
        "its CLK rises). A tree without such an input shows none." ""

    set negative [negatives $corners]
    if {[llength $negative] == 0} {
        lappend lines "No slack is negative."
    } else {
        lappend lines "Negative slack: [join $negative {, }]."
    }
    join $lines \n
}

proc sta_report::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh sta_report.tcl REPORT RUN_NAME FIGURES..."
        return 2
    }
    set arguments [lassign $arguments report run]
    if {[catch {
        set corners [lmap path $arguments {read_figures $path}]
        set text [markdown $run $corners]
    } message]} {
        puts stderr "sta_report: $message"
        return 1
    }
    set channel [open $report w]
    puts $channel $text
    close $channel
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sta_report::main $argv]
}
