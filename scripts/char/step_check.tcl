# An arc rerun at a 1 ps time step against the same arc in the characterisation
#
#   tclsh scripts/char/step_check.tcl TABLE_RESULT RERUN_RESULT ?POINTS?
#
# Both are result.tcl files that characterise.tcl wrote for the same corner,
# cell and arc, the rerun at the grid indices POINTS (I,J,...) or at every
# point. Exits 1 when a delay or transition differs by more than 1 ps and
# 1 %, or an energy by more than 1 %.

package require Tcl 8.6

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir characterise.tcl]

namespace eval step_check {
    variable time_ps 1.0
    variable time_pct 1.0
    variable energy_pct 1.0
}

# Largest differences over the grid, and the worst point of each kind
proc step_check::compare {table rerun {indices {}}} {
    variable time_ps
    variable time_pct
    variable energy_pct
    if {$indices eq ""} {
        if {[llength $table] != [llength $rerun]} {
            error "[llength $table] points against [llength $rerun]"
        }
        for {set index 0} {$index < [llength $table]} {incr index} {
            lappend indices $index
        }
    } elseif {[llength $indices] != [llength $rerun]} {
        error "[llength $rerun] points rerun where [llength $indices] were asked for"
    }
    set worst {delay_ps 0.0 transition_ps 0.0 energy_pct 0.0}
    set misses {}
    foreach place $indices new $rerun {
        if {![string is integer -strict $place] || $place < 0 || $place >= [llength $table]} {
            error "the table has no point $place"
        }
        set old [lindex $table $place]
        set index [expr {$place + 1}]
        foreach column {0 1} name {delay transition} {
            set a [lindex $old $column]
            set b [lindex $new $column]
            set difference [expr {abs($a - $b) * 1000.0}]
            if {$difference > [dict get $worst ${name}_ps]} {
                dict set worst ${name}_ps $difference
            }
            if {$difference > $time_ps && $difference > $time_pct * 10.0 * abs($b)} {
                lappend misses "point $index: $name [format %.2f $difference] ps apart"
            }
        }
        set a [lindex $old 2]
        set b [lindex $new 2]
        if {$b == 0} {
            error "point $index: the rerun's energy is zero"
        }
        set share [expr {abs($a - $b) / abs($b) * 100.0}]
        if {$share > [dict get $worst energy_pct]} {
            dict set worst energy_pct $share
        }
        if {$share > $energy_pct} {
            lappend misses "point $index: energy [format %.2f $share] % apart"
        }
    }
    dict create worst $worst misses $misses
}

proc step_check::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh step_check.tcl TABLE_RESULT RERUN_RESULT ?POINTS?"
        return 2
    }
    if {[catch {
        lassign [char::read_result_file [lindex $arguments 0]] corner cell name table
        lassign [char::read_result_file [lindex $arguments 1]] rerun_corner rerun_cell rerun_name rerun
        if {[list $corner $cell $name] ne [list $rerun_corner $rerun_cell $rerun_name]} {
            error "$corner $cell $name against $rerun_corner $rerun_cell $rerun_name"
        }
        set outcome [compare $table $rerun [split [lindex $arguments 2] ,]]
    } message]} {
        puts stderr "step_check: $message"
        return 1
    }
    dict for {key value} [dict get $outcome worst] {
        puts [format "%-18s = %.3g" largest_$key $value]
    }
    if {[llength [dict get $outcome misses]] > 0} {
        puts stderr "step_check: $cell $name at $corner moves with the step: [join [dict get $outcome misses] {; }]"
        return 1
    }
    puts "step_check: $cell $name at $corner holds at a 1 ps step"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [step_check::main $argv]
}
