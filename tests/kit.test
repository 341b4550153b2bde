# scripts/char/kit_reference.tcl: the kit's AND3 cells against the kit's tables

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts char kit_reference.tcl]

set kit_cases [file join $cases_dir kit]

# A signoff folder with report.json and one table for each corner. Each
# table is a list of rows "cell arc table index own kit"; pooled is a dict
# of corner to the median that report.json gives, by default the table's.
proc signoff_folder {tables {pooled {}}} {
    set folder [make_scratch kit_signoff]
    file mkdir [file join $folder models]
    set items {}
    set figures {}
    dict for {corner rows} $tables {
        set channel [open [file join $folder models reference.$corner.csv] w]
        puts $channel "cell,arc,timing_type,table,index,own_ps,kit_ps"
        set sizes {}
        foreach row $rows {
            lassign $row cell arc table index own kit
            puts $channel [join [list $cell $arc combinational $table $index $own $kit] ,]
            lappend sizes [expr {abs(($own - $kit) / $kit * 100.0)}]
        }
        close $channel
        if {[dict exists $pooled $corner]} {
            set median [dict get $pooled $corner]
        } else {
            set median [kit_reference::median $sizes]
        }
        lappend items "{\"name\": \"$corner/extracted\", \"status\": \"pass\", \"text\": \"\", \"gate\": true}"
        lappend figures "\"kit_median_error_${corner}_extracted_pct\": {\"value\": $median, \"recorded\": false, \"scale\": null}"
    }
    set channel [open [file join $folder report.json] w]
    puts $channel "{\"name\": \"kit_and3\", \"verdict\": \"PASS\", \"checks\": {\"reference\": {\"status\": \"pass\",\
        \"items\": \[[join $items {, }]\], \"figures\": {[join $figures {, }]}, \"notes\": \[\]}}}"
    close $channel
    return $folder
}

# Four entries of one cell: delay errors d1 d2, slew errors s1 s2 (%)
proc cell_rows {cell d1 d2 s1 s2} {
    list [list $cell A-X cell_rise "0 0" [expr {100.0 + $d1}] 100.0] \
        [list $cell A-X cell_fall "0 1" [expr {200.0 * (1 + $d2 / 100.0)}] 200.0] \
        [list $cell A-X rise_transition "0 0" [expr {50.0 * (1 + $s1 / 100.0)}] 50.0] \
        [list $cell A-X fall_transition "0 1" [expr {40.0 * (1 + $s2 / 100.0)}] 40.0]
}

proc report_lines {folder {pattern {^\| }}} {
    set text [kit_reference::report "test run" $folder {}]
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test kit-cell-medians {each cell's delay, slew and whole medians of the absolute errors} -body {
    set medians [kit_reference::cell_medians [kit_reference::read_entries \
        [file join [signoff_folder [dict create tt [cell_rows and3_1 2 -4 6 -8]]] models reference.tt.csv]]]
    lmap kind {delay slew all} {format %.2f [dict get $medians and3_1 $kind]}
} -result {3.00 7.00 5.00}

test kit-cell-past-bound {a cell just past 10 % is marked, one just within it is not} -body {
    set folder [signoff_folder [dict create tt [concat [cell_rows and3_1 10.01 10.01 10.01 10.01] \
        [cell_rows and3_2 9.99 9.99 9.99 9.99]]]]
    report_lines $folder {^\| tt \| and3_\d \| \d}
} -result {{| tt | and3_1 | 10.01 | 10.01 | 10.01 (past 10 %) |} {| tt | and3_2 | 9.99 | 9.99 | 9.99 |}}

test kit-pooled-past-bound {a pooled median just past 10 % is marked} -body {
    set folder [signoff_folder [dict create tt [cell_rows and3_1 10.01 10.01 10.01 10.01]]]
    report_lines $folder {^\| tt \| pooled}
} -result {{| tt | pooled, signoff's figure | | | 10.01 (past 10 %) |}}

test kit-medians-both-orders {unequal medians come out the same whichever cell and row comes first} -body {
    set rows [concat [cell_rows and3_1 1 2 3 4] [cell_rows and3_4 -20 -21 -22 -23]]
    lmap order [list $rows [lreverse $rows]] {
        report_lines [signoff_folder [dict create tt $order]] {^\| tt \| and3_\d \| \d}
    }
} -result {{{| tt | and3_1 | 1.50 | 3.50 | 2.50 |} {| tt | and3_4 | 20.50 | 22.50 | 21.50 (past 10 %) |}} {{| tt | and3_1 | 1.50 | 3.50 | 2.50 |} {| tt | and3_4 | 20.50 | 22.50 | 21.50 (past 10 %) |}}}

test kit-largest-both-orders {the largest error comes first whichever order the rows are in, a negative one too} -body {
    set rows [list {and3_1 A-X cell_rise "0 0" 105 100} {and3_2 B-X cell_fall "1 2" 70 100} {and3_4 C-X cell_rise "6 0" 112 100}]
    lmap order [list $rows [lreverse $rows]] {
        lmap entry [kit_reference::largest [lmap row $order {
            lassign $row cell arc table index own kit
            dict create cell $cell error_pct [expr {(double($own) - $kit) / $kit * 100.0}]
        }] 2] {dict get $entry cell}
    }
} -result {{and3_2 and3_4} {and3_2 and3_4}}

test kit-largest-across-corners {the largest errors are taken over every corner} -body {
    set folder [signoff_folder [dict create tt [cell_rows and3_1 1 2 3 4] ss [cell_rows and3_1 -30 2 3 4]]]
    lindex [report_lines $folder {^\| (tt|ss) \| and3_1 \| A-X }] 0
} -result {| ss | and3_1 | A-X | cell_rise | 0 0 | 70.0 | 100.0 | -30.0 |}

test kit-whole-numbers {figures written as whole numbers give their error, not an integer quotient} -body {
    set path [file join [signoff_folder [dict create tt {{and3_1 A-X cell_rise "0 0" 105 100}}]] models reference.tt.csv]
    format %.1f [dict get [lindex [kit_reference::read_entries $path] 0] error_pct]
} -result 5.0

test kit-median-even {an even count takes the mean of the middle two} -body {
    list [kit_reference::median {4 1 3 2}] [kit_reference::median {5 1 3}]
} -result {2.5 3}

test kit-pooled-disagrees {a pooled median that the table does not give is an error} -body {
    kit_reference::report "test run" [signoff_folder [dict create tt [cell_rows and3_1 2 4 6 8]] {tt 6.0}] {}
} -returnCodes error -result {the pooled median at tt reads 5.000 % from the table and 6.000 % in report.json}

# missing and garbled inputs
test kit-missing-report {a folder without report.json is an error} -body {
    set folder [signoff_folder [dict create tt [cell_rows and3_1 1 2 3 4]]]
    file delete [file join $folder report.json]
    kit_reference::report "test run" $folder {}
} -returnCodes error -match glob -result {*report.json*}

test kit-missing-table {a corner without its table is an error} -body {
    set folder [signoff_folder [dict create tt [cell_rows and3_1 1 2 3 4]]]
    file delete [file join $folder models reference.tt.csv]
    kit_reference::report "test run" $folder {}
} -returnCodes error -match glob -result {*reference.tt.csv*}

test kit-garbled-report {a report.json that is no JSON is an error} -body {
    kit_reference::read_report [file join $kit_cases garbled.json]
} -returnCodes error -match glob -result {*garbled.json is not JSON}

test kit-report-without-reference {a report without the reference check is an error} -body {
    kit_reference::read_report [file join $kit_cases no_reference.json]
} -returnCodes error -match glob -result {*no_reference.json has no reference check}

test kit-garbled-header {a table with another header is an error} -body {
    kit_reference::read_entries [file join $kit_cases other_header.csv]
} -returnCodes error -match glob -result {*other_header.csv: the header is not cell,arc,timing_type,table,index,own_ps,kit_ps}

test kit-garbled-number {a figure that is no number is an error} -body {
    kit_reference::read_entries [file join $kit_cases garbled_number.csv]
} -returnCodes error -match glob -result {*garbled_number.csv: own_ps is no number in: *}

test kit-short-line {a row with a field missing is an error} -body {
    kit_reference::read_entries [file join $kit_cases short_line.csv]
} -returnCodes error -match glob -result {*short_line.csv: unparsed line: *}

test kit-zero-kit-figure {a kit figure of zero is an error} -body {
    kit_reference::read_entries [file join $kit_cases zero_kit.csv]
} -returnCodes error -match glob -result {*zero_kit.csv: a kit figure that is not positive in: *}

test kit-unknown-table {a table that is neither a delay nor a slew is an error} -body {
    kit_reference::cell_medians [list [dict create cell and3_1 table rise_power error_pct 1.0]]
} -returnCodes error -result {unknown table rise_power of and3_1}

# traces
proc trace_folder {corner point figures} {
    set folder [make_scratch kit_trace]
    set channel [open [file join $folder run.sp] w]
    puts $channel "kolm kit reference trace\n* run at $corner by scripts/bench/run_deck.tcl"
    close $channel
    set channel [open [file join $folder run.log] w]
    puts $channel "trace_point $point"
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
    return $folder
}

set trace_rows [dict create ss [concat [cell_rows and3_4 -30 2 3 4]]]

test kit-trace {the largest error with each setting changed, against the kit} -body {
    set folder [signoff_folder $trace_rows]
    set traces [list [trace_folder ss "and3_4 A-X cell_rise 0 0" {ramp_delay 70.2 rc_delay 71.0 rc_slew 5000}] \
        [trace_folder ss "and3_4 A-X cell_rise 0 0" {ramp_delay 60.0 rc_delay 61.0 rc_slew 5000}]]
    lrange [lsearch -all -inline [split [kit_reference::report "test run" $folder $traces] \n] {| *}] end-5 end
} -result {{| our table | 70.0 | -30.0 |} {| kit table | 100.0 | |} {| extracted, ramp (our settings) | 70.2 | -29.8 |} {| extracted, RC edge | 71.0 | -29.0 |} {| schematic, ramp | 60.0 | -40.0 |} {| schematic, RC edge | 61.0 | -39.0 |}}

test kit-trace-other-point {a trace of another point than the largest error is an error} -body {
    set folder [signoff_folder $trace_rows]
    set point "and3_4 A-X cell_fall 0 1"
    kit_reference::report "test run" $folder [list [trace_folder ss $point {ramp_delay 70 rc_delay 71 rc_slew 5000}] \
        [trace_folder ss $point {ramp_delay 60 rc_delay 61 rc_slew 5000}]]
} -returnCodes error -match glob -result {*traces cell_fall where the largest error is at cell_rise}

test kit-trace-other-corner {a trace at another corner is an error} -body {
    set folder [signoff_folder $trace_rows]
    set point "and3_4 A-X cell_rise 0 0"
    kit_reference::report "test run" $folder [list [trace_folder tt $point {ramp_delay 70 rc_delay 71 rc_slew 5000}] \
        [trace_folder tt $point {ramp_delay 60 rc_delay 61 rc_slew 5000}]]
} -returnCodes error -match glob -result {*traces tt where the largest error is at ss}

test kit-trace-not-our-table {a ramp on the extracted netlist 1 % off our table is an error} -body {
    set folder [signoff_folder $trace_rows]
    set point "and3_4 A-X cell_rise 0 0"
    kit_reference::report "test run" $folder [list [trace_folder ss $point {ramp_delay 70.71 rc_delay 71 rc_slew 5000}] \
        [trace_folder ss $point {ramp_delay 60 rc_delay 61 rc_slew 5000}]]
} -returnCodes error -result {the trace's ramp on the extracted netlist gives 70.71 ps where the table has 70.0 ps}

test kit-trace-missing-figure {a trace without one of its figures is an error} -body {
    kit_reference::read_trace [trace_folder ss "and3_4 A-X cell_rise 0 0" {ramp_delay 70 rc_slew 5000}]
} -returnCodes error -match glob -result {*run.log has no figure rc_delay}

test kit-trace-ngspice-error {an ngspice error in a trace is an error} -body {
    kit_reference::read_trace [trace_folder ss "and3_4 A-X cell_rise 0 0" {ramp_delay 70 Error: 1}]
} -returnCodes error -match glob -result {*run.log: ngspice: Error: = 1}

test kit-trace-no-corner {a trace whose deck names no corner is an error} -body {
    set folder [trace_folder ss "and3_4 A-X cell_rise 0 0" {ramp_delay 70 rc_delay 71 rc_slew 5000}]
    set channel [open [file join $folder run.sp] w]
    puts $channel "kolm kit reference trace"
    close $channel
    kit_reference::read_trace $folder
} -returnCodes error -match glob -result {*run.sp names no corner}

# the command
test kit-command-usage {a command with one argument is a usage error} -body {
    script_command [file join $project_root scripts char kit_reference.tcl] "test run"
} -match glob -result {2 {usage: tclsh kit_reference.tcl *}}

test kit-command-missing {a command on a missing folder fails with the reason} -body {
    script_command [file join $project_root scripts char kit_reference.tcl] "test run" [file join [make_scratch kit] nosuch]
} -match glob -result {1 {kit_reference: *nosuch*report.json*}}

test kit-command {the command prints the report} -body {
    lassign [script_command [file join $project_root scripts char kit_reference.tcl] "test run" \
        [signoff_folder [dict create tt [cell_rows and3_1 1 2 3 4]]]] status text
    list $status [lindex [split $text \n] 0] [regexp -all -line {^\| tt \| and3_1 \| A-X } $text]
} -result {0 {# The kit's AND3 cells through our characteriser} 4}

remove_scratch
cleanupTests
