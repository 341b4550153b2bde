# scripts/char/compare_liberty.tcl: limits, missing parts and garbled files

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts char compare_liberty.tcl]

set compare_cases [file join $cases_dir char compare]
set small [file join $compare_cases small.lib]
set typical [file join $project_root lib kolm__tt_025C_1v80.lib]

# A copy of a Liberty with each FROM replaced by its TO. Every FROM must
# occur exactly once, so that a case never runs on an unedited copy.
proc edited {source changes} {
    set text [read_text $source]
    foreach {from to} $changes {
        set count 0
        set start 0
        while {[set start [string first $from $text $start]] >= 0} {
            incr count
            incr start
        }
        if {$count != 1} {
            error "\"$from\" occurs $count times in $source"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join [make_scratch compare] [file tail $source]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy without the text from the first FROM up to the next UNTIL after it
proc cut {source from until} {
    set text [read_text $source]
    set start [string first $from $text]
    set end [string first $until $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "no \"$from\" up to \"$until\" in $source"
    }
    edited $source [list [string range $text $start [expr {$end - 1}]] ""]
}

proc compare_lines {old new} {
    set old_model [lindex [compare_liberty::read_library $old] 1]
    set new_model [lindex [compare_liberty::read_library $new] 1]
    lindex [compare_liberty::compare $old_model $new_model] 0
}

# The one line of a key
proc key_line {old new key} {
    set found [lsearch -all -inline -glob [compare_lines $old $new] "$key *"]
    if {[llength $found] != 1} {
        error "[llength $found] lines for $key"
    }
    lindex $found 0
}

# Verdicts of a key with the small case as OLD and then as NEW
proc verdicts {path key} {
    global small
    list [lindex [key_line $small $path $key] end] [lindex [key_line $path $small $key] end]
}

# Exit status and lines of a command, less the line that exec adds when
# the status is not 0
proc command_lines {result} {
    lassign $result status output
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status $lines
}

proc outcome {result} {
    lassign [command_lines $result] status lines
    list $status [lindex $lines end]
}

proc compare_command {args} {
    global project_root
    script_command [file join $project_root scripts char compare_liberty.tcl] {*}$args
}

# reading
test compare-read-small {the small case has every kind of table once per arc} -body {
    lassign [compare_liberty::read_library $small] name model
    list $name [llength [lsearch -all -not [lmap key [dict keys $model] {llength $key}] 5]] \
        [llength [lsearch -all [lmap key [dict keys $model] {llength $key}] 5]]
} -result {compare_small 12 18}

test compare-read-table {a 2-D table keeps its index, template and values in row order} -body {
    lassign [compare_liberty::read_library $small] name model
    set table [dict get $model {gate X A combinational cell_fall}]
    list [dict get $table template] [dict get $table index_2] [dict get $table values] [dict get $table columns]
} -result {kolm_delay {0.001 0.01} {0.06 0.09 0.25 0.6} 2}

test compare-read-input-power {an input pin's internal power has no related pin} -body {
    lassign [compare_liberty::read_library $small] name model
    dict get $model {gate A - internal_power rise_power} values
} -result {4e-5 -7e-5}

# delay and transition
test compare-delay-floor-inside {a 50 ps delay 0.9 ps apart is within the 1 ps floor} -body {
    verdicts [edited $small {"0.0500000, 0.0800000" "0.0509000, 0.0800000"}] {gate X A combinational cell_rise}
} -result {ok ok}

test compare-delay-floor-past {a 50 ps delay 1.1 ps apart is past the 1 ps floor} -body {
    verdicts [edited $small {"0.0500000, 0.0800000" "0.0511000, 0.0800000"}] {gate X A combinational cell_rise}
} -result {PAST PAST}

test compare-delay-share-inside {a 500 ps delay 4.9 ps apart is within 1 %} -body {
    verdicts [edited $small {"0.2000000, 0.5000000" "0.2000000, 0.5049000"}] {gate X A combinational cell_rise}
} -result {ok ok}

test compare-delay-share-past {a 500 ps delay 5.2 ps apart is past 1 %} -body {
    verdicts [edited $small {"0.2000000, 0.5000000" "0.2000000, 0.5052000"}] {gate X A combinational cell_rise}
} -result {PAST PAST}

test compare-transition-share-inside {a 400 ps fall transition 3.9 ps apart is within 1 %} -body {
    verdicts [edited $small {"0.1200000, 0.4000000" "0.1200000, 0.4039000"}] {gate X A combinational fall_transition}
} -result {ok ok}

test compare-transition-share-past {a 400 ps fall transition 4.2 ps apart is past 1 %} -body {
    verdicts [edited $small {"0.1200000, 0.4000000" "0.1200000, 0.4042000"}] {gate X A combinational fall_transition}
} -result {PAST PAST}

test compare-transition-floor-past {a 30 ps rise transition 1.1 ps lower is past the floor} -body {
    verdicts [edited $small {"0.0300000, 0.0700000" "0.0289000, 0.0700000"}] {gate X A combinational rise_transition}
} -result {PAST PAST}

test compare-delay-line {a past table names its largest difference and its worst entry} -body {
    set path [edited $small {"0.0500000, 0.0800000" "0.0511000, 0.0800000"}]
    key_line $small $path {gate X A combinational cell_rise}
} -result {gate X A combinational cell_rise largest 1.1000 ps at [0,0], 1 of 4 entries past, worst at [0,0] 1.1000 ps where 1.0000 ps is allowed PAST}

# largest and worst
test compare-largest-second {of 0.5 ps at [0,1] and 0.8 ps at [1,0] the largest is at [1,0]} -body {
    set path [edited $small {"0.0600000, 0.0900000" "0.0600000, 0.0905000" "0.2500000, 0.6000000" "0.2508000, 0.6000000"}]
    list [key_line $small $path {gate X A combinational cell_fall}] [key_line $path $small {gate X A combinational cell_fall}]
} -result {{gate X A combinational cell_fall largest 0.8000 ps at [1,0] ok} {gate X A combinational cell_fall largest 0.8000 ps at [1,0] ok}}

test compare-largest-first {of 0.8 ps at [0,1] and 0.5 ps at [1,0] the largest is at [0,1]} -body {
    set path [edited $small {"0.0600000, 0.0900000" "0.0600000, 0.0908000" "0.2500000, 0.6000000" "0.2505000, 0.6000000"}]
    list [key_line $small $path {gate X A combinational cell_fall}] [key_line $path $small {gate X A combinational cell_fall}]
} -result {{gate X A combinational cell_fall largest 0.8000 ps at [0,1] ok} {gate X A combinational cell_fall largest 0.8000 ps at [0,1] ok}}

test compare-worst-apart-from-largest {10 ps on 500 ps is the largest, 4 ps on 50 ps the worst} -body {
    set path [edited $small {"0.0500000, 0.0800000" "0.0540000, 0.0800000" "0.2000000, 0.5000000" "0.2000000, 0.5100000"}]
    key_line $path $small {gate X A combinational cell_rise}
} -result {gate X A combinational cell_rise largest 10.0000 ps at [1,1], 2 of 4 entries past, worst at [0,0] 4.0000 ps where 1.0000 ps is allowed PAST}

test compare-worst-after-largest {10 ps on 500 ps is the largest, 2 ps on 80 ps after it the worst} -body {
    set old [edited $small {"0.0500000, 0.0800000" "0.5000000, 0.0800000"}]
    set new [edited $small {"0.0500000, 0.0800000" "0.5100000, 0.0820000"}]
    list [key_line $old $new {gate X A combinational cell_rise}] [key_line $new $old {gate X A combinational cell_rise}]
} -result {{gate X A combinational cell_rise largest 10.0000 ps at [0,0], 2 of 4 entries past, worst at [0,1] 2.0000 ps where 1.0000 ps is allowed PAST} {gate X A combinational cell_rise largest 10.0000 ps at [0,0], 2 of 4 entries past, worst at [0,1] 2.0000 ps where 1.0000 ps is allowed PAST}}

test compare-largest-energy-second {of 0.01 fJ at [0] and 0.02 fJ at [1] of an input pin the largest is at [1]} -body {
    set path [edited $small {"0.0010000, 0.0012000" "0.0010100, 0.0012200"}]
    list [key_line $small $path {gate A - internal_power fall_power}] [key_line $path $small {gate A - internal_power fall_power}]
} -result {{gate A - internal_power fall_power largest 0.0200 fJ at [1] ok} {gate A - internal_power fall_power largest 0.0200 fJ at [1] ok}}

test compare-largest-energy-first {of 0.02 fJ at [0] and 0.01 fJ at [1] of an input pin the largest is at [0]} -body {
    set path [edited $small {"0.0010000, 0.0012000" "0.0010200, 0.0012100"}]
    list [key_line $small $path {gate A - internal_power fall_power}] [key_line $path $small {gate A - internal_power fall_power}]
} -result {{gate A - internal_power fall_power largest 0.0200 fJ at [0] ok} {gate A - internal_power fall_power largest 0.0200 fJ at [0] ok}}

test compare-largest-lower {a value that drops counts as much as one that grows} -body {
    set path [edited $small {"0.0600000, 0.0900000" "0.0600000, 0.0892000" "0.2500000, 0.6000000" "0.2505000, 0.6000000"}]
    key_line $small $path {gate X A combinational cell_fall}
} -result {gate X A combinational cell_fall largest 0.8000 ps at [0,1] ok}

# energy
test compare-energy-entry-inside {the table's largest energy 1.5 % apart is within 2 %} -body {
    verdicts [edited $small {"0.0150000, 0.0200000" "0.0150000, 0.0203000"}] {gate X A internal_power rise_power}
} -result {ok ok}

test compare-energy-entry-past {the table's largest energy 2.5 % apart is past 2 %} -body {
    verdicts [edited $small {"0.0150000, 0.0200000" "0.0150000, 0.0205000"}] {gate X A internal_power rise_power}
} -result {PAST PAST}

test compare-energy-small-entry {an entry half the largest may move 2 % of the largest} -body {
    verdicts [edited $small {"0.0100000, 0.0120000" "0.0103800, 0.0120000"}] {gate X A internal_power rise_power}
} -result {ok ok}

test compare-energy-floor-inside {across zero, -0.2 fJ moving 0.09 fJ is within 2 % of the largest 5 fJ} -body {
    verdicts [edited $small {"-0.0002000, -0.0050000" "-0.0002900, -0.0050000"}] {gate X A internal_power fall_power}
} -result {ok ok}

test compare-energy-floor-past {across zero, -0.2 fJ moving 0.11 fJ is past 2 % of the largest 5 fJ} -body {
    verdicts [edited $small {"-0.0002000, -0.0050000" "-0.0003100, -0.0050000"}] {gate X A internal_power fall_power}
} -result {PAST PAST}

test compare-energy-floor-line {the limit across zero is 2 % of the largest magnitude} -body {
    set path [edited $small {"-0.0002000, -0.0050000" "-0.0003100, -0.0050000"}]
    key_line $path $small {gate X A internal_power fall_power}
} -result {gate X A internal_power fall_power largest 0.1100 fJ at [1,0], 1 of 4 entries past, worst at [1,0] 0.1100 fJ where 0.1000 fJ is allowed PAST}

test compare-input-energy-inside {an input pin's table across zero: 1.3 % of its largest is within} -body {
    verdicts [edited $small {"0.0000400, -0.0000700" "0.0000409, -0.0000700"}] {gate A - internal_power rise_power}
} -result {ok ok}

test compare-input-energy-past {an input pin's table across zero: 2.1 % of its largest is past} -body {
    verdicts [edited $small {"0.0000400, -0.0000700" "0.0000415, -0.0000700"}] {gate A - internal_power rise_power}
} -result {PAST PAST}

test compare-input-energy-line {a 1-D table names its entry by one place} -body {
    set path [edited $small {"0.0010000, 0.0012000" "0.0010000, 0.0012300"}]
    key_line $small $path {gate A - internal_power fall_power}
} -result {gate A - internal_power fall_power largest 0.0300 fJ at [1], 1 of 2 entries past, worst at [1] 0.0300 fJ where 0.0246 fJ is allowed PAST}

# constraints
test compare-constraint-inside {a setup 1.9 ps apart is within 2 ps} -body {
    verdicts [edited $small {"-0.0900000, -0.1100000" "-0.0919000, -0.1100000"}] {gate A CLK setup_rising rise_constraint}
} -result {ok ok}

test compare-constraint-past {a setup 2.1 ps apart is past 2 ps} -body {
    verdicts [edited $small {"-0.0900000, -0.1100000" "-0.0921000, -0.1100000"}] {gate A CLK setup_rising rise_constraint}
} -result {PAST PAST}

test compare-constraint-limit {a setup exactly 2 ps apart is within} -body {
    verdicts [edited $small {"-0.1300000, -0.1500000" "-0.1300000, -0.1520000"}] {gate A CLK setup_rising rise_constraint}
} -result {ok ok}

test compare-constraint-share {a large constraint gets no share, only the 2 ps} -body {
    set path [edited $small {"-0.1300000, -0.1500000" "-0.1300000, -0.1530000"}]
    key_line $small $path {gate A CLK setup_rising rise_constraint}
} -result {gate A CLK setup_rising rise_constraint largest 3.0000 ps at [1,1], 1 of 4 entries past, worst at [1,1] 3.0000 ps where 2.0000 ps is allowed PAST}

# pin capacitance
test compare-capacitance-inside {a capacitance 0.9 % apart is within 1 %} -body {
    verdicts [edited $small {"capacitance : 0.0010000;" "capacitance : 0.0010090;"}] {gate A - pin capacitance}
} -result {ok ok}

test compare-capacitance-past {a capacitance 1.1 % apart is past 1 %} -body {
    verdicts [edited $small {"capacitance : 0.0010000;" "capacitance : 0.0010110;"}] {gate A - pin capacitance}
} -result {PAST PAST}

test compare-rise-capacitance-past {a rise capacitance 1.1 % lower is past 1 %} -body {
    verdicts [edited $small {"rise_capacitance : 0.0011000;" "rise_capacitance : 0.0010878;"}] {gate A - pin rise_capacitance}
} -result {PAST PAST}

test compare-fall-capacitance-line {a capacitance line gives its difference and limit in fF} -body {
    set path [edited $small {"fall_capacitance : 0.0009000;" "fall_capacitance : 0.0009100;"}]
    key_line $small $path {gate A - pin fall_capacitance}
} -result {gate A - pin fall_capacitance largest 0.0100 fF where 0.0091 fF is allowed PAST}

# leakage
test compare-leakage-inside {a leakage 1.5 % apart is within 2 %} -body {
    verdicts [edited $small {"value : 0.0300000;" "value : 0.0304500;"}] {gate - - leakage leakage_power(!A&CLK)}
} -result {ok ok}

test compare-leakage-past {a leakage 2.5 % apart is past 2 %} -body {
    verdicts [edited $small {"cell_leakage_power : 0.0200000;" "cell_leakage_power : 0.0205000;"}] {gate - - leakage cell_leakage_power}
} -result {PAST PAST}

# missing and changed parts
test compare-missing-table {a table in OLD only is past and named} -body {
    set path [cut $small "                cell_fall (" "                fall_transition ("]
    list [lsearch -inline -all [compare_lines $small $path] *PAST] [lsearch -inline -all [compare_lines $path $small] *PAST]
} -result {{{gate X A combinational cell_fall table only in OLD PAST}} {{gate X A combinational cell_fall table only in NEW PAST}}}

test compare-missing-arc {an arc in one file only is one line, not one for each table} -body {
    set path [cut $small "            timing () \{\n                related_pin : \"A\";\n                timing_sense" "            internal_power () \{\n                related_pin : \"A\";"]
    lsearch -inline -all [compare_lines $small $path] *PAST
} -result {{gate X A combinational arc only in OLD PAST}}

test compare-missing-cell {a cell in one file only is one line} -body {
    set path [cut $small "    cell (\"buffer\")" "\n\}"]
    list [lsearch -inline -all [compare_lines $small $path] *PAST] [lsearch -inline -all [compare_lines $path $small] *PAST]
} -result {{{buffer cell only in OLD PAST}} {{buffer cell only in NEW PAST}}}

test compare-missing-pin {a pin in one file only is one line} -body {
    set path [cut $small "        pin (\"CLK\")" "        pin (\"X\")"]
    lsearch -inline -all [compare_lines $path $small] *PAST
} -result {{gate CLK pin only in NEW PAST}}

test compare-missing-capacitance {a pin capacitance in one file only is past} -body {
    set path [edited $small {"            rise_capacitance : 0.0011000;\n" ""}]
    lsearch -inline -all [compare_lines $small $path] *PAST
} -result {{gate A - pin rise_capacitance value only in OLD PAST}}

test compare-other-type {an arc whose timing type changed is missing from both sides} -body {
    set path [edited $small {"timing_type : \"combinational_rise\";" "timing_type : \"combinational\";"}]
    lsearch -inline -all [compare_lines $small $path] *PAST
} -result {{buffer X A combinational_rise arc only in OLD PAST} {buffer X A combinational arc only in NEW PAST}}

test compare-other-index {a table on another index is past} -body {
    set path [edited $small {"index_2(\"0.0010000, 0.0100000\");\n                    values(\"0.0400000" "index_2(\"0.0010000, 0.0200000\");\n                    values(\"0.0400000"}]
    key_line $small $path {buffer X A combinational_rise cell_rise}
} -result {buffer X A combinational_rise cell_rise index_2 differs PAST}

test compare-other-size {a table of another size is past} -body {
    set path [edited $small {"index_1(\"0.0100000, 0.1500000\");\n                    values(\"0.0000400, -0.0000700\");" "index_1(\"0.0100000, 0.1500000, 1.5000000\");\n                    values(\"0.0000400, -0.0000700, -0.0000900\");"}]
    key_line $path $small {gate A - internal_power rise_power}
} -result {gate A - internal_power rise_power index_1 differs PAST}

test compare-other-template {a table on another template is past} -body {
    set path [edited $small {"fall_power (\"kolm_input_power\")" "fall_power (\"nokit_power\")"}]
    key_line $small $path {gate A - internal_power fall_power}
} -result {gate A - internal_power fall_power template kolm_input_power against nokit_power PAST}

test compare-same-index-written-apart {an index written with fewer digits is the same index} -body {
    set path [edited $small {"index_2(\"0.0010000, 0.0100000\");\n                    values(\"0.0400000" "index_2(\"0.001, 1e-2\");\n                    values(\"0.0400000"}]
    key_line $small $path {buffer X A combinational_rise cell_rise}
} -result {buffer X A combinational_rise cell_rise largest 0.0000 ps at [0,0] ok}

# garbled files
test compare-garbled-open-brace {a group that never closes is an error} -body {
    compare_liberty::read_library [edited $small {"            clock : \"true\";\n        \}" "            clock : \"true\";"}]
} -returnCodes error -match glob -result {*: line 2: group library has no closing brace}

test compare-garbled-close-brace {a brace too many is an error} -body {
    compare_liberty::read_library [edited $small {"            clock : \"true\";\n" "            clock : \"true\";\n        \}\n"}]
} -returnCodes error -match glob -result {*: line *: a closing brace with no group open}

test compare-garbled-value {a values entry that is no number is an error} -body {
    compare_liberty::read_library [edited $small {"0.0500000, 0.0800000" "0.0500000, 0.08o0000"}]
} -returnCodes error -match glob -result {*small.lib: line 85: "0.08o0000" in the gate X A combinational cell_rise values is not a number}

test compare-garbled-empty-value {an empty values entry is an error} -body {
    compare_liberty::read_library [edited $small {"0.0500000, 0.0800000" "0.0500000, "}]
} -returnCodes error -match glob -result {*"" in the gate X A combinational cell_rise values is not a number}

test compare-garbled-nan {nan is no number} -body {
    compare_liberty::read_library [edited $small {"0.0500000, 0.0800000" "nan, 0.0800000"}]
} -returnCodes error -match glob -result {*"nan" in the gate X A combinational cell_rise values is not a number}

test compare-garbled-short-row {a row shorter than its index is an error} -body {
    compare_liberty::read_library [edited $small {"0.0500000, 0.0800000" "0.0500000"}]
} -returnCodes error -match glob -result {*: the gate X A combinational cell_rise values are not 2 by 2 as their index}

test compare-garbled-capacitance {a capacitance that is no number is an error} -body {
    compare_liberty::read_library [edited $small {"capacitance : 0.0020000;" "capacitance : 2fF;"}]
} -returnCodes error -match glob -result {*"2fF" in capacitance of gate CLK is not a number}

test compare-garbled-semicolon {an attribute without its semicolon is an error} -body {
    compare_liberty::read_library [edited $small {"area : 5.0000;" "area : 5.0000"}]
} -returnCodes error -match glob -result {*where ";" after area was expected}

test compare-garbled-comment {a comment that never ends is an error} -body {
    compare_liberty::read_library [edited $small {"on a 2 x 2 grid */" "on a 2 x 2 grid"}]
} -returnCodes error -match glob -result {*: line 1: a comment that never ends}

test compare-garbled-empty-index {an empty index is an error} -body {
    compare_liberty::read_library [edited $small {"index_1(\"0.0100000, 0.1500000\");\n                    values(\"0.0010000" "index_1(\"\");\n                    values(\"0.0010000"}]
} -returnCodes error -match glob -result {*: index_1 of gate A - internal_power fall_power is empty}

test compare-garbled-no-values {a table with an index and no values is an error} -body {
    compare_liberty::read_library [edited $small {"\n                    values(\"0.0010000, 0.0012000\");" ""}]
} -returnCodes error -match glob -result {*: the gate A - internal_power fall_power table has no index_1 or no values}

test compare-no-library {a file without a library group is an error} -body {
    compare_liberty::read_library [edited $small {"library (\"compare_small\")" "cell (\"compare_small\")"}]
} -returnCodes error -match glob -result {*: no library group}

test compare-empty-file {an empty file is an error} -body {
    set path [file join [make_scratch compare] empty.lib]
    close [open $path w]
    compare_liberty::read_library $path
} -returnCodes error -match glob -result {*empty.lib: no library group}

test compare-no-file {a file that cannot be read is an error} -body {
    compare_liberty::read_library [file join [make_scratch compare] nosuch.lib]
} -returnCodes error -match glob -result {cannot read *nosuch.lib: *}

test compare-second-arc {an arc given twice is an error} -body {
    compare_liberty::read_library [edited $small {"                timing_type : \"combinational_rise\";" "                timing_type : \"combinational_rise\";\n            \}\n            timing () \{\n                related_pin : \"A\";\n                timing_type : \"combinational_rise\";"}]
} -returnCodes error -match glob -result {*: line 13*: a second buffer X A combinational_rise}

test compare-second-table {a table given twice in its arc is an error} -body {
    compare_liberty::read_library [edited $small {"fall_transition (\"kolm_delay\")" "cell_fall (\"kolm_delay\")"}]
} -returnCodes error -match glob -result {*: a second gate X A combinational cell_fall}

test compare-unknown-table {a table the compare does not know is an error} -body {
    compare_liberty::read_library [edited $small {"fall_transition (\"kolm_delay\")" "ocv_sigma_fall_transition (\"kolm_delay\")"}]
} -returnCodes error -match glob -result {*: ocv_sigma_fall_transition in a timing group}

test compare-other-unit {a time unit other than 1ns is an error} -body {
    compare_liberty::read_library [edited $small {"time_unit : \"1ns\";" "time_unit : \"1ps\";"}]
} -returnCodes error -match glob -result {*: time_unit is "1ps" where the compare takes "1ns"}

# the command
test compare-command-typical-itself {the committed tt Liberty against itself has no difference} -body {
    lassign [compare_command $typical $typical] status output
    set lines [split [string trim $output] \n]
    set tables [lrange $lines 1 end-1]
    regexp {^compare_liberty: ([0-9]+) tables, all within tolerance$} [lindex $lines end] -> count
    list $status [llength [lsearch -all -not $tables "* largest 0.0000 * ok"]] [expr {$count == [llength $tables]}] \
        [expr {[llength $tables] > 200}]
} -result {0 0 1 1}

test compare-command-header {the first line states the limits and that leakage is gated} -body {
    lindex [split [lindex [compare_command $small $small] 1] \n] 0
} -match glob -result {compare_liberty: OLD * against NEW *; limits delay and transition 1 % or 1 ps, energy 2 % of the entry or of the table's largest magnitude, constraint 2 ps, pin capacitance 1 %, leakage 2 % (gated); *}

test compare-command-past {a delay past its limit in a copy of tt fails the command} -body {
    set path [edited $typical {"0.1308380, 0.1370030" "0.1323380, 0.1370030"}]
    lassign [command_lines [compare_command $typical $path]] status lines
    list $status [lsearch -inline -all $lines *PAST] [lindex $lines end]
} -result {1 {{kolm__and3_domino_keeper_1 X A combinational_rise cell_rise largest 1.5000 ps at [0,0], 1 of 49 entries past, worst at [0,0] 1.5000 ps where 1.3234 ps is allowed PAST}} {compare_liberty: 1 of 226 tables past tolerance}}

test compare-command-missing-cell {a cell missing from a copy of tt fails the command} -body {
    set path [cut $typical "    cell (\"kolm__and3_static_1\")" "    cell (\"kolm__domino_pclk_1\")"]
    lassign [command_lines [compare_command $path $typical]] status lines
    list $status [lsearch -inline -all $lines *PAST] [lindex $lines end]
} -match glob -result {1 {{kolm__and3_static_1 cell only in NEW PAST}} {compare_liberty: 1 of * tables past tolerance}}

test compare-command-garbled {a garbled NEW fails the command} -body {
    outcome [compare_command $small [edited $small {"0.0500000, 0.0800000" "0.0500000, 0.08o0000"}]]
} -match glob -result {1 {compare_liberty: *small.lib: line 85: "0.08o0000" *}}

test compare-command-unreadable {an OLD that cannot be read fails the command} -body {
    outcome [compare_command [file join [make_scratch compare] nosuch.lib] $small]
} -match glob -result {1 {compare_liberty: cannot read *nosuch.lib*}}

test compare-command-ss {tt against ss is far past} -body {
    outcome [compare_command $typical [file join $project_root lib kolm__ss_100C_1v60.lib]]
} -match glob -result {1 {compare_liberty: * of 226 tables past tolerance}}

test compare-command-no-cells {two libraries without cells have nothing to compare, which fails} -body {
    set path [cut $small "    cell (\"gate\")" "\n\}"]
    outcome [compare_command $path $path]
} -result {1 {compare_liberty: no tables to compare}}

test compare-command-usage {a command without NEW is a usage error} -body {
    command_lines [compare_command $small]
} -result {2 {{usage: tclsh compare_liberty.tcl OLD NEW}}}

remove_scratch
cleanupTests
