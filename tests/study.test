# scripts/study: the AND3 study report and its cross-checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts study report.tcl]

set study_cases [file join $cases_dir study]
set liberties [dict create \
    tt [read_text [file join $project_root lib kolm__tt_025C_1v80.lib]] \
    ss [read_text [file join $project_root lib kolm__ss_100C_1v60.lib]]]

# Figures that agree with the committed Liberty and with C V^2, which the
# changes (a dict of "row corner" to value) then override
proc study_values {{changes {}}} {
    global liberties
    set values {}
    foreach {name bench cell kind} $study::cells {
        foreach corner $study::corners {
            set vdd [dict get $run_deck::corners $corner vdd]
            foreach {title figure kinds} $study::columns {
                dict set values "[study::row_name $bench $figure] $corner" 10.0
            }
            dict set values "[study::row_name $bench clk_cap_ff] $corner" 2.0
            dict set values "[study::row_name $bench clock_energy_idle_fj] $corner" [expr {2.0 * $vdd * $vdd}]
            if {[string match kolm__* $cell]} {
                set arcs {data_ps {A cell_rise}}
                switch -- $kind {
                    footed {lappend arcs evaluate_ps {CLK cell_rise} precharge_ps {CLK cell_fall}}
                    footless {lappend arcs precharge_ps {CLK cell_fall}}
                    static {lappend arcs data_fall_ps {A cell_fall}}
                }
                foreach {figure arc} $arcs {
                    dict set values "[study::row_name $bench $figure] $corner" \
                        [expr {1000.0 * [study::liberty_delay [dict get $liberties $corner] $cell {*}$arc]}]
                }
            }
            if {$kind ne "static"} {
                dict set values "[string map {study_ charge_sharing_} $bench]_lowest_dyn $corner" 1.5
            }
        }
    }
    dict merge $values $changes
}

proc study_report {{changes {}} {json report.json}} {
    global liberties study_cases
    study::write [study_values $changes] [study::read_report [file join $study_cases $json]] \
        $liberties [file join $study_cases lesson.out] "test run"
}

# tables
test study-whole {a consistent set of figures gives both tables and no zero} -body {
    set text [study_report]
    list [regexp -all -line {^\| keeper \| 15.014 \|} $text] [regexp -all -line {^\| kit and3_1 \| 6.256 \| - \|} $text] \
        [regexp -all { 0\.0 } $text]
} -result {2 2 0}

test study-missing-figure {a figure signoff did not give stops the report} -body {
    set values [study_values]
    dict unset values "study_footless_precharge ss"
    study::write $values [study::read_report [file join $study_cases report.json]] $liberties \
        [file join $study_cases lesson.out] "test run"
} -returnCodes error -result {no value of study_footless_precharge at ss}

# cross-checks: idle clock energy within 1.5 times C V^2, delays within 10 %
foreach {factor pass} {1.49 1 1.51 0 0.6712 1 0.6623 0} {
    test study-energy-limit-$factor "idle clock energy $factor times C V^2" -body {
        set code [catch {study_report [dict create "study_keeper_clock_energy_idle tt" [expr {$factor * 2.0 * 1.8 * 1.8}]]} message]
        expr {!$code}
    } -result $pass
}

foreach {factor pass} {1.09 1 1.11 0 0.915 1 0.905 0} {
    test study-delay-limit-$factor "a data delay $factor times the table" -body {
        set table [expr {1000.0 * [study::liberty_delay [dict get $liberties ss] kolm__and3_static_1 A cell_rise]}]
        set code [catch {study_report [dict create "study_static_data ss" [expr {$factor * $table}]]} message]
        expr {!$code}
    } -result $pass
}

test study-swapped-edge {a static cell's rise and fall swapped fails the delay check} -body {
    set rise [expr {1000.0 * [study::liberty_delay [dict get $liberties tt] kolm__and3_static_1 A cell_rise]}]
    set fall [expr {1000.0 * [study::liberty_delay [dict get $liberties tt] kolm__and3_static_1 A cell_fall]}]
    study_report [dict create "study_static_data tt" $fall "study_static_data_fall tt" $rise]
} -returnCodes error -match glob -result {cross-check failed: static data_ps at tt*}

test study-interpolation {the table is read between its grid points} -body {
    format %.3f [study::interpolate {0 1} {0 2} {{0 2} {1 3}} 0.5 1.0]
} -result 1.500

# lowest dynamic node, either corner lower
foreach {tt ss corner} {1.2 1.4 tt 1.4 1.2 ss} {
    test study-lowest-$corner "the lowest dyn is taken at $corner" -body {
        lindex [study::lowest [dict create "row tt" $tt "row ss" $ss] row] 1
    } -result $corner
}

test study-lowest-missing {a corner without its value is an error} -body {
    study::lowest [dict create "row tt" 1.2] row
} -returnCodes error -result {no value of row at ss}

# misses
test study-misses {failed items and missed stretch rows are listed, pending rows left out} -body {
    study::misses [study::read_report [file join $study_cases report.json]]
} -result {{spec: charge_sharing_footless_emptied: 0.219 V (at most 0.1) at tt} {spec: stretch row footless_chain_rise_margin, missed: -466.664 ps (at least 0) at ss}}

test study-no-misses {a passing report lists none} -body {
    regexp -line {^None\.$} [study_report {} passing.json]
} -result 1

# inputs
test study-values-missing {a missing values file is an error} -body {
    figures::read_values [file join $study_cases nosuch.csv]
} -returnCodes error -match glob -result {no values *nosuch.csv}

test study-values-heading {a file without signoff's heading is an error} -body {
    figures::read_values [file join $study_cases wrong_heading.csv]
} -returnCodes error -match glob -result {*does not start with signoff's heading}

test study-values-short {a line of too few fields is an error} -body {
    figures::read_values [file join $study_cases short_line.csv]
} -returnCodes error -match glob -result {*unparsed line: study_keeper_clk_cap,tt,1.9}

test study-values-empty {an empty value is an error, never a zero} -body {
    figures::read_values [file join $study_cases empty_value.csv]
} -returnCodes error -match glob -result {*study_keeper_data at tt is "", not a number}

test study-report-garbled {a garbled report is an error} -body {
    study::read_report [file join $study_cases garbled.json]
} -returnCodes error -match glob -result {*is not JSON*}

test study-report-no-verdict {a report without its verdict is an error} -body {
    study::read_report [file join $study_cases no_verdict.json]
} -returnCodes error -match glob -result {*has no verdict}

test study-lesson-missing-figure {a lesson log without a figure is an error} -body {
    study::lesson_lines [file join $study_cases lesson_short.out]
} -returnCodes error -match glob -result {*has no figure share_dyn_end_k}

test study-lesson-difference {each figure is set beside the lesson's with the difference} -body {
    lindex [study::lesson_lines [file join $study_cases lesson.out]] 2
} -result {| AND2 evaluate, no keeper | 60.8 ps | 60.8 ps | +0.0 % |}

remove_scratch
cleanupTests
