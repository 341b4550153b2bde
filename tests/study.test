# scripts/study: the AND3 study report and its cross-checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts study report.tcl]

set study_cases [file join $cases_dir study]
set liberties [dict create \
    tt "[read_text [file join $project_root lib kolm__tt_025C_1v80.lib]]\n[read_text [file join $study_cases kit_and3_1.lib]]" \
    ss "[read_text [file join $project_root lib kolm__ss_100C_1v60.lib]]\n[read_text [file join $study_cases kit_and3_1.lib]]"]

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
            foreach pin {a b c} {
                dict set values "[study::row_name $bench ${pin}_cap_ff] $corner" 1.0
            }
            if {[string match kolm__* $cell]} {
                dict set values "[study::row_name $bench a_cap_lib_ff] $corner" \
                    [study::liberty_capacitance [dict get $liberties $corner] $cell A]
            }
            dict set values "[study::row_name $bench clock_energy_idle_fj] $corner" [expr {2.0 * $vdd * $vdd}]
            if {[string match kolm__* $cell] || $cell eq "sky130_fd_sc_hd__and3_1"} {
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

test study-precharge-column {the precharge column gives each domino cell's CLK fall from the Liberty and a dash for the static cells} -body {
    set lines [split [study_report] \n]
    set heading [lmap title [split [lsearch -inline $lines {| cell |*}] |] {string trim $title}]
    set column [lsearch -exact $heading {precharge (ps)}]
    lmap {name bench cell kind} $study::cells {
        set shown [string trim [lindex [split [lsearch -inline $lines "| $name |*"] |] $column]]
        if {$kind eq "static"} {
            set shown
        } else {
            expr {$shown eq [format %.1f [expr {1000.0 * [study::liberty_delay [dict get $liberties tt] $cell CLK cell_fall]}]]}
        }
    }
} -result {1 1 1 - -}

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

test study-footless-precharge {a footless precharge 20 % over its CLK fall table fails the delay check} -body {
    set table [expr {1000.0 * [study::liberty_delay [dict get $liberties tt] kolm__and3_domino_footless_1 CLK cell_fall]}]
    study_report [dict create "study_footless_precharge tt" [expr {1.2 * $table}]]
} -returnCodes error -match glob -result {cross-check failed: footless precharge_ps at tt*}

test study-kit-delay {the kit's and3_1 rise and fall are held to the Liberty that our characteriser wrote for it} -body {
    set text [study_report]
    list [regexp -all -line {^\| kit and3_1 \| (tt|ss) \| data(_fall)? \| [0-9.]+ ps \| table 1[57]0.0 ps \| 1.000 \|$} $text] \
        [format %.1f [expr {1000.0 * [study::liberty_delay [dict get $liberties tt] sky130_fd_sc_hd__and3_1 A cell_fall]}]]
} -result {4 170.0}

foreach {factor pass} {1.09 1 1.11 0 0.915 1 0.905 0} {
    test study-kit-delay-limit-$factor "the kit's data fall $factor times its table" -body {
        set code [catch {study_report [dict create "study_and3_kit_data_fall tt" [expr {$factor * 170.0}]]} message]
        expr {!$code}
    } -result $pass
}

test study-kit-swapped-edge {the kit's rise and fall swapped fail the delay check} -body {
    study_report [dict create "study_and3_kit_data ss" 170.0 "study_and3_kit_data_fall ss" 150.0]
} -returnCodes error -match glob -result {cross-check failed: kit and3_1 data_ps at ss*}

test study-liberty-clock-edges {a domino CLK's rise comes from its rising_edge arc and its fall from its falling_edge arc} -body {
    set text [dict get $liberties tt]
    set rise [study::liberty_delay $text kolm__and3_domino_keeper_1 CLK cell_rise]
    set fall [study::liberty_delay $text kolm__and3_domino_keeper_1 CLK cell_fall]
    list [expr {$rise > 0.1 && $rise < 0.5}] [expr {$fall > 0.1 && $fall < 0.5}] [expr {$rise != $fall}]
} -result {1 1 1}

test study-liberty-two-tables {two tables of one kind from the same pin are an error} -body {
    set text [string map {{timing_type : "falling_edge";
                cell_fall} {timing_type : "falling_edge";
                cell_rise}} [dict get $liberties tt]]
    study::liberty_delay $text kolm__and3_domino_keeper_1 CLK cell_rise
} -returnCodes error -result {cell kolm__and3_domino_keeper_1 has 2 cell_rise tables from CLK}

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

test study-misses-section {the report ends with the misses under their heading} -body {
    lrange [split [study_report] \n] end-4 end
} -result {{} {## Misses} {} {- spec: charge_sharing_footless_emptied: 0.219 V (at most 0.1) at tt} {- spec: stretch row footless_chain_rise_margin, missed: -466.664 ps (at least 0) at ss}}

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

test study-lesson-missing-figure {a lesson log without a figure at one of its settings is an error} -body {
    study::lesson_figures [file join $study_cases lesson_short.out]
} -returnCodes error -match glob -result {*has no figure share_out_max_k_hvt}

set lesson_measured [study::lesson_figures [file join $study_cases lesson.out]]

test study-lesson-difference {each figure is set beside the lesson's with the difference} -body {
    lindex [study::lesson_lines $lesson_measured] 2
} -result {| AND2 evaluate, no keeper | 60.8 ps | 60.8 ps | +0.0 % |}

test study-lesson-text {the keeper's level at 4 ns also stands beside the lesson's 1.581 V} -body {
    lindex [study::lesson_lines $lesson_measured] end
} -result {| AND3 dyn at 4 ns, keeper | 1.619 V | 1.619 V (its text: 1.581 V) | +0.0 % (+2.4 % from 1.581 V) |}

test study-lesson-settings-row {each setting's other choice is printed with its difference} -body {
    lsearch -inline [study::setting_lines $lesson_measured] {| AND2 precharge, keeper |*}
} -result {| AND2 precharge, keeper | 123.5 ps | 123.5 ps (+0.0 %) | 129.7 ps (+5.0 %) | - | 111.2 ps (-10.0 %) |}

test study-lesson-all-close {no figure over the limit gives no traced line} -body {
    lindex [study::setting_lines $lesson_measured] end
} -result {No figure differs from the lesson's by more than 2.0 %.}

# the 2 % limit on the keeper's output peak, 0.145 V in the lesson
foreach {value listed} {0.14791 1 0.14789 0 0.14209 1 0.14211 0} {
    test study-lesson-limit-$value "an output peak of $value V is traced only past 2 %" -body {
        set measured $lesson_measured
        dict set measured share_out_max_k $value
        llength [lsearch -all -inline [study::setting_lines $measured] {- AND3 highest output, keeper*}]
    } -result $listed
}

# the closest of the other choices, in both orders
foreach {edge early setting} {0.150 0.160 edge 0.160 0.150 c_early} {
    test study-lesson-closest-$setting "the closest other choice is $setting" -body {
        set measured $lesson_measured
        dict set measured share_out_max_k 0.170
        dict set measured share_out_max_k_edge $edge
        dict set measured share_out_max_k_c_early $early
        dict set measured share_out_max_k_hvt 0.190
        study::closest_setting $measured share_out_max_k 0.145 {edge c_early hvt}
    } -result $setting
}

test study-lesson-none-closer {no other choice closer than ours is said so} -body {
    set measured $lesson_measured
    foreach name {share_out_max_k share_out_max_k_edge share_out_max_k_c_early share_out_max_k_hvt} value {0.160 0.170 0.161 0.120} {
        dict set measured $name $value
    }
    lindex [study::setting_lines $measured] end
} -result {- AND3 highest output, keeper differs by +10.3 %. No setting run brings it closer to the lesson's.}

test study-lesson-between {an other choice across the lesson's figure is said to bracket it} -body {
    set measured $lesson_measured
    foreach name {share_out_max_k share_out_max_k_edge share_out_max_k_c_early} value {0.159 0.134 0.139} {
        dict set measured $name $value
    }
    lindex [study::setting_lines $measured] end
} -result {- AND3 highest output, keeper differs by +9.7 %. It comes closest with c falling at 2.2 ns, at 0.139 V (-4.1 %), so the lesson's figure lies between our two choices of that setting.}

test study-lesson-same-side {an other choice on the same side is not said to bracket it} -body {
    set measured $lesson_measured
    foreach name {share_out_max_k share_out_max_k_edge share_out_max_k_c_early} value {0.159 0.152 0.155} {
        dict set measured $name $value
    }
    lindex [study::setting_lines $measured] end
} -result {- AND3 highest output, keeper differs by +9.7 %. It comes closest with 83.3 ps edges, at 0.152 V (+4.8 %).}

# data pin capacitance
foreach {a b c pin} {1.0 2.0 1.5 B 2.0 1.0 1.5 A 1.0 1.5 2.0 C 2.0 1.5 1.0 A} {
    test study-largest-pin-$a-$b-$c "the largest of A $a, B $b and C $c is $pin" -body {
        lindex [study::largest_pin [dict create "study_keeper_a_cap tt" $a "study_keeper_b_cap tt" $b \
            "study_keeper_c_cap tt" $c] study_keeper tt] 1
    } -result $pin
}

test study-largest-pin-missing {a pin without its figure is an error} -body {
    study::largest_pin [dict create "study_keeper_a_cap tt" 1.0 "study_keeper_c_cap tt" 1.0] study_keeper tt
} -returnCodes error -result {no value of study_keeper_b_cap at tt}

test study-pin-columns {the table gives A and the largest pin with its name} -body {
    set text [study_report [dict create "study_static_c_cap ss" 1.79]]
    regexp -line {^\| static \| 10.010 \| - \| 1.00 \| 1.79 \(C\) \|} $text
} -result 1

foreach {factor pass} {1.09 1 1.11 0 0.915 1 0.905 0} {
    test study-capacitance-limit-$factor "A's capacitance $factor times the Liberty's" -body {
        set table [study::liberty_capacitance [dict get $liberties tt] kolm__and3_domino_footless_1 A]
        set code [catch {study_report [dict create "study_footless_a_cap_lib tt" [expr {$factor * $table}]]} message]
        expr {!$code}
    } -result $pass
}

# The bands as the report's cross-check sentence states them, each as a
# ratio: energy, delay and capacitance
proc stated_bands {text} {
    set pattern [join {
        {C V\^2 from the measured CLK capacitance \(within\s+(\S+) times\),}
        {\s+each delay against the Liberty table at the same point \(within\s+(\S+) %\),}
        {.*?against the Liberty's rise_capacitance \(within\s+(\S+) %\)\.}
    } ""]
    if {![regexp $pattern $text -> energy delay capacitance]} {
        error "no cross-check sentence"
    }
    list $energy [expr {1.0 + $delay / 100.0}] [expr {1.0 + $capacitance / 100.0}]
}

test study-cross-check-sentence {each band the cross-check sentence states is the one its check applies} -body {
    lassign [stated_bands [study_report]] energy delay capacitance
    set cv2 [expr {2.0 * 1.8 * 1.8}]
    set delay_table [expr {1000.0 * [study::liberty_delay [dict get $liberties ss] kolm__and3_static_1 A cell_rise]}]
    set capacitance_table [study::liberty_capacitance [dict get $liberties tt] kolm__and3_domino_footless_1 A]
    set passes {}
    foreach {row figure band} [list "study_keeper_clock_energy_idle tt" $cv2 $energy \
            "study_static_data ss" $delay_table $delay "study_footless_a_cap_lib tt" $capacitance_table $capacitance] {
        foreach factor {0.995 1.005} {
            lappend passes [expr {![catch {study_report [dict create $row [expr {$factor * $band * $figure}]]}]}]
        }
    }
    set passes
} -result {1 0 1 0 1 0}

test study-capacitance-read {the Liberty's rise_capacitance of A, in fF} -body {
    format %.4f [study::liberty_capacitance [dict get $liberties tt] kolm__and3_domino_keeper_1 A]
} -result 0.7508

test study-capacitance-no-pin {a Liberty without the pin's rise_capacitance is an error} -body {
    study::liberty_capacitance "cell (\"kolm__x\") \{\n pin (\"A\") \{\n capacitance : 0.001;\n \}\n\}" kolm__x A
} -returnCodes error -result {cell kolm__x has no rise_capacitance for pin A}

test study-capacitance-garbled {a garbled rise_capacitance is an error, never a zero} -body {
    study::liberty_capacitance "cell (\"kolm__x\") \{\n pin (\"A\") \{\n rise_capacitance : 0.0o1;\n \}\n\}" kolm__x A
} -returnCodes error -result {cell kolm__x gives pin A a rise_capacitance of "0.0o1"}

remove_scratch
cleanupTests
