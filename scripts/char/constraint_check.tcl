# A second simulation of each domino cell's setup and hold on A, at the
# middle point of the Liberty's constraint tables
#
#   tclsh scripts/char/constraint_check.tcl CORNER LIBERTY FOLDER
#
# The decks in benches/constraints/ are written apart from the
# characteriser's. Each runs A's edge at the Liberty's value and 5 ps past it
# (later for a setup, earlier for a hold). X must be right at the value and
# wrong past it, by the characteriser's judge: within 10 % of ground for a
# footed cell and for a footless hold, and down to 10 % within 10 % more time
# after CLK falls than with A long low for a footless setup. Exits 1 when a
# check does not hold or cannot run.

package require Tcl 8.6

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir characterise.tcl]
source [file join $char_dir liberty.tcl]

namespace eval constraint_check {
    variable past_ps 5
}

# Setup and hold values of a cell's A at the middle point (ns)
proc constraint_check::values {liberty cell} {
    set middle [expr {[llength $char::constraint_slews] ** 2 / 2}]
    set values {}
    foreach check {setup hold} {
        lassign [char::constraint $cell a_$check] pin type
        dict set values $check [lindex [char::constraint_values $liberty $cell A $type] $middle]
    }
    return $values
}

# The bench of the cell's kind with the cell and its values filled in
proc constraint_check::deck {cell values} {
    set bench [file join $char::project_root benches constraints [char::kind $cell].sp]
    set text [figures::read_input $bench "constraint bench"]
    string map [list {$CELL} $cell {$SETUP} "[dict get $values setup]n" {$HOLD} "[dict get $values hold]n"] $text
}

# Lines "check PAST SETUP_X HOLD_X ..." of a log: a dict of past (ps) to the
# X figures in V, which must cover 0 and past_ps
proc constraint_check::read_checks {log} {
    variable past_ps
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*failed*" $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[lindex $line 0] ne "check"} {
            continue
        }
        if {[llength $line] < 4} {
            error "unparsed line: $line"
        }
        lassign $line - past setup_x hold_x
        set past [expr {round([char::number $past "past"] * 1e12)}]
        dict set found $past [list \
            setup [char::number $setup_x "setup X at $past ps past"] \
            hold [char::number $hold_x "hold X at $past ps past"]]
    }
    foreach past [list 0 $past_ps] {
        if {![dict exists $found $past]} {
            error "no check line at $past ps past the values"
        }
    }
    return $found
}

# Problems with a cell's checks: X must stay below 10 % of vdd at the value
# and rise above it past the value
proc constraint_check::problems {checks vdd} {
    variable past_ps
    set limit [expr {0.1 * $vdd}]
    set problems {}
    foreach check {setup hold} {
        set at [dict get $checks 0 $check]
        set past [dict get $checks $past_ps $check]
        if {$at >= $limit} {
            lappend problems [format "%s: X is at %.3f V at the value, where %.3f V is the most" $check $at $limit]
        }
        if {$past < $limit} {
            lappend problems [format "%s: X is at %.3f V %d ps past the value, so the value is padded" $check $past $past_ps]
        }
    }
    return $problems
}

proc constraint_check::main {arguments} {
    variable past_ps
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh constraint_check.tcl CORNER LIBERTY FOLDER"
        return 2
    }
    lassign $arguments corner liberty_path folder
    set status 0
    if {[catch {
        set liberty [figures::read_input $liberty_path Liberty]
        set vdd [dict get [char::corner $corner] vdd]
        foreach cell [dict keys $char::cells] {
            if {![char::domino $cell]} {
                continue
            }
            set values [values $liberty $cell]
            set run [file join $folder $cell]
            file mkdir $run
            set channel [open [file join $run bench.sp] w]
            puts $channel [deck $cell $values]
            close $channel
            set netlist [file join $char::project_root build extracted $cell.spice]
            run_deck::write $corner $netlist [file join $run bench.sp] $run
            set checks [read_checks [figures::read_input [run_deck::run $run] "ngspice log"]]
            foreach check {setup hold} {
                puts [format "%s A %s %.1f ps: X at %.3f V at the value, %.3f V %d ps past it" $cell $check \
                    [expr {1000 * [dict get $values $check]}] [dict get $checks 0 $check] \
                    [dict get $checks $past_ps $check] $past_ps]
            }
            foreach problem [problems $checks $vdd] {
                puts stderr "constraint_check: $cell $problem"
                set status 1
            }
        }
    } message]} {
        puts stderr "constraint_check: $message"
        return 1
    }
    if {$status == 0} {
        puts "constraint_check: every domino cell works at its setup and hold on A and is disturbed $past_ps ps past them"
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [constraint_check::main $argv]
}
