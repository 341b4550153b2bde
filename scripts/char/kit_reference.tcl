# Our characteriser's tables of the kit's AND3 cells against the kit's own
#
#   tclsh scripts/char/kit_reference.tcl RUN_NAME SIGNOFF_FOLDER ?EXTRACTED_TRACE SCHEMATIC_TRACE?
#
# SIGNOFF_FOLDER is what `signoff run signoff/kit_and3.toml` wrote
# (report.json and models/reference.CORNER.csv). The traces are the folders
# of benches/kit_trace.sp run by run_deck.tcl on the extracted netlist and
# on the kit's schematic. Prints the report in Markdown and exits 1 on any
# error.

package require Tcl 8.6
package require json

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir .. bench figures.tcl]

namespace eval kit_reference {
    variable bound_pct 10.0
    variable largest_count 10
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable delay_tables {cell_rise cell_fall}
    variable slew_tables {rise_transition fall_transition}
}

# Corner to signoff's pooled median (%) from report.json
proc kit_reference::read_report {path} {
    set text [figures::read_input $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON"
    }
    if {![dict exists $report checks reference items] || ![dict exists $report checks reference figures]} {
        error "$path has no reference check"
    }
    set medians {}
    foreach item [dict get $report checks reference items] {
        if {![dict exists $item name] || ![regexp {^(\w+)/extracted$} [dict get $item name] -> corner]} {
            error "$path: unknown reference item [list $item]"
        }
        set figure kit_median_error_${corner}_extracted_pct
        if {![dict exists $report checks reference figures $figure value]} {
            error "$path: the reference check has no figure $figure"
        }
        set value [dict get $report checks reference figures $figure value]
        if {![string is double -strict $value]} {
            error "$path: $figure is \"$value\""
        }
        dict set medians $corner $value
    }
    if {[dict size $medians] == 0} {
        error "$path: the reference check judged no corner"
    }
    return $medians
}

# Rows of models/reference.CORNER.csv as dicts, each with its error in %
proc kit_reference::read_entries {path} {
    variable header
    set lines [split [string trim [figures::read_input $path "reference table"]] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        error "$path: the header is not [join $header ,]"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: unparsed line: $line"
        }
        set entry {}
        foreach name $header value $fields {
            dict set entry $name $value
        }
        foreach name {own_ps kit_ps} {
            if {![string is double -strict [dict get $entry $name]]} {
                error "$path: $name is no number in: $line"
            }
        }
        if {[dict get $entry kit_ps] <= 0} {
            error "$path: a kit figure that is not positive in: $line"
        }
        set own [expr {double([dict get $entry own_ps])}]
        set kit [expr {double([dict get $entry kit_ps])}]
        dict set entry error_pct [expr {($own - $kit) / $kit * 100.0}]
        lappend entries $entry
    }
    if {[llength $entries] == 0} {
        error "$path has no entries"
    }
    return $entries
}

proc kit_reference::median {values} {
    if {[llength $values] == 0} {
        error "a median of nothing"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# Cell to the median of its absolute errors in delay, in slew and in both
proc kit_reference::cell_medians {entries} {
    variable delay_tables
    variable slew_tables
    set groups {}
    foreach entry $entries {
        set cell [dict get $entry cell]
        set size [expr {abs([dict get $entry error_pct])}]
        set table [dict get $entry table]
        if {$table in $delay_tables} {
            dict lappend groups $cell,delay $size
        } elseif {$table in $slew_tables} {
            dict lappend groups $cell,slew $size
        } else {
            error "unknown table $table of [dict get $entry cell]"
        }
        dict lappend groups $cell,all $size
    }
    set medians {}
    foreach entry $entries {
        set cell [dict get $entry cell]
        if {[dict exists $medians $cell]} {
            continue
        }
        foreach kind {delay slew all} {
            if {![dict exists $groups $cell,$kind]} {
                error "$cell has no $kind entries"
            }
            dict set medians $cell $kind [median [dict get $groups $cell,$kind]]
        }
    }
    return $medians
}

# The entries of every corner with the largest absolute error first
proc kit_reference::largest {entries count} {
    set sorted [lsort -decreasing -command {apply {{a b} {
        expr {abs([dict get $a error_pct]) < abs([dict get $b error_pct]) ? -1 :
              abs([dict get $a error_pct]) > abs([dict get $b error_pct]) ? 1 : 0}
    }}} $entries]
    lrange $sorted 0 [expr {$count - 1}]
}

# A trace run's corner, point and delays, from the folder where
# run_deck.tcl wrote its deck and log
proc kit_reference::read_trace {folder} {
    set deck [file join $folder run.sp]
    set path [file join $folder run.log]
    if {![regexp -line {^\* run at (\w+) by } [figures::read_input $deck "trace deck"] -> corner]} {
        error "$deck names no corner"
    }
    set text [figures::read_input $path "trace log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*failed*" $line]} {
            error "$path: ngspice: [string trim $line]"
        }
    }
    if {![regexp -line {^trace_point (\S+) (\S+) (\S+) (\d+) (\d+)$} $text -> cell arc table row column]} {
        error "$path names no trace point"
    }
    set trace [dict create corner $corner cell $cell arc $arc table $table index "$row $column"]
    foreach name {ramp_delay rc_delay rc_slew} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path has no figure $name"
        }
        dict set trace $name $value
    }
    return $trace
}

proc kit_reference::percent {own kit} {
    format %+.1f [expr {(double($own) - $kit) / $kit * 100.0}]
}

proc kit_reference::report {run_name folder traces} {
    variable bound_pct
    variable largest_count
    set pooled [read_report [file join $folder report.json]]
    set all {}
    set lines [list "# The kit's AND3 cells through our characteriser" "" \
        "Written by scripts/char/kit_reference.tcl from the figures of signoff's reference\
         check in the $run_name. Each error is our table entry less the kit's, in % of the kit's,\
         over the kit's own grid of each cell at each corner, on the netlists that\
         `signoff extract` wrote from the kit's layouts (parasitics \"c\"). A median is of\
         the absolute errors, and signoff bounds the pooled median of a corner at\
         [format %g $bound_pct] %." "" \
        "| corner | cell | delay median (%) | slew median (%) | median (%) |" \
        "|---|---|---|---|---|"]
    dict for {corner value} $pooled {
        set entries [read_entries [file join $folder models reference.$corner.csv]]
        foreach entry $entries {
            dict set entry corner $corner
            lappend all $entry
        }
        set ours [median [lmap entry $entries {expr {abs([dict get $entry error_pct])}}]]
        if {abs($ours - $value) > 0.01} {
            error "the pooled median at $corner reads [format %.3f $ours] % from the table and [format %.3f $value] % in report.json"
        }
        set by_cell [cell_medians $entries]
        foreach cell [lsort [dict keys $by_cell]] {
            set medians [dict get $by_cell $cell]
            set mark [expr {[dict get $medians all] > $bound_pct ? " (past [format %g $bound_pct] %)" : ""}]
            lappend lines [format "| %s | %s | %.2f | %.2f | %.2f%s |" $corner $cell \
                [dict get $medians delay] [dict get $medians slew] [dict get $medians all] $mark]
        }
        set mark [expr {$value > $bound_pct ? " (past [format %g $bound_pct] %)" : ""}]
        lappend lines [format "| %s | pooled, signoff's figure | | | %.2f%s |" $corner $value $mark]
    }

    set top [largest $all $largest_count]
    lappend lines "" "## The [llength $top] largest errors" "" \
        "Index is the kit's index_1 (input transition) and index_2 (load) place, from 0." "" \
        "| corner | cell | arc | table | index | ours (ps) | kit (ps) | error (%) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach entry $top {
        lappend lines [format "| %s | %s | %s | %s | %s | %.1f | %.1f | %+.1f |" \
            [dict get $entry corner] [dict get $entry cell] [dict get $entry arc] [dict get $entry table] \
            [dict get $entry index] [dict get $entry own_ps] [dict get $entry kit_ps] [dict get $entry error_pct]]
    }

    lappend lines "" "## Trace of the largest error" ""
    if {[llength $traces] == 0} {
        lappend lines "No trace was run with this report."
        return [join $lines \n]
    }
    lassign $traces extracted_path schematic_path
    set extracted [read_trace $extracted_path]
    set schematic [read_trace $schematic_path]
    set worst [lindex $top 0]
    foreach trace [list $extracted $schematic] folder $traces {
        foreach key {corner cell arc table index} {
            if {[dict get $trace $key] ne [dict get $worst $key]} {
                error "$folder traces [dict get $trace $key] where the largest error is at [dict get $worst $key]"
            }
        }
    }
    set own [dict get $worst own_ps]
    set kit [dict get $worst kit_ps]
    if {abs([dict get $extracted ramp_delay] - $own) > 0.01 * $own} {
        error "the trace's ramp on the extracted netlist gives [dict get $extracted ramp_delay] ps where the table has $own ps"
    }
    lappend lines "The largest error was run again by benches/kit_trace.sp with one setting\
        changed at a time: the driver's waveform (our straight ramp, or an RC edge of the\
        same 20 % to 80 % time, [format %.0f [dict get $extracted rc_slew]] ps) and the\
        extraction (the netlist that `signoff extract` wrote, or the kit's schematic netlist)." "" \
        "| run | delay (ps) | against the kit (%) |" "|---|---|---|" \
        [format "| our table | %.1f | %s |" $own [percent $own $kit]] \
        [format "| kit table | %.1f | |" $kit] \
        [format "| extracted, ramp (our settings) | %.1f | %s |" [dict get $extracted ramp_delay] [percent [dict get $extracted ramp_delay] $kit]] \
        [format "| extracted, RC edge | %.1f | %s |" [dict get $extracted rc_delay] [percent [dict get $extracted rc_delay] $kit]] \
        [format "| schematic, ramp | %.1f | %s |" [dict get $schematic ramp_delay] [percent [dict get $schematic ramp_delay] $kit]] \
        [format "| schematic, RC edge | %.1f | %s |" [dict get $schematic rc_delay] [percent [dict get $schematic rc_delay] $kit]]
    join $lines \n
}

proc kit_reference::main {arguments} {
    if {[llength $arguments] ni {2 4}} {
        puts stderr "usage: tclsh kit_reference.tcl RUN_NAME SIGNOFF_FOLDER ?EXTRACTED_TRACE SCHEMATIC_TRACE?"
        return 2
    }
    if {[catch {report [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]} text]} {
        puts stderr "kit_reference: $text"
        return 1
    }
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [kit_reference::main $argv]
}
