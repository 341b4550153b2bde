# The AND3 study report, from signoff's figures and the Liberty
#
#   tclsh scripts/study/report.tcl VALUES_CSV REPORT_JSON LESSON_LOG OUTPUT RUN_NAME
#
# VALUES_CSV and REPORT_JSON are what signoff run writes (spec/values.csv and
# report.json), LESSON_LOG the ngspice output of benches/lesson_domino.sp at
# tt. OUTPUT is the Markdown report, and RUN_NAME names the run in it. Two cross-checks run on the way, and either stops the report: each
# domino cell's idle clock energy against C V^2 from its measured CLK
# capacitance, and every study delay against the Liberty table at 50 ps and
# 5 fF. Exits 1 on a missing or garbled input or a failed cross-check.

package require Tcl 8.6
package require json

set study_dir [file dirname [file normalize [info script]]]
source [file join $study_dir .. bench figures.tcl]
source [file join $study_dir .. bench run_deck.tcl]
source [file join $study_dir .. char liberty.tcl]

namespace eval study {
    variable project_root [file dirname [file dirname $::study_dir]]
    variable corners {tt ss}

    # bench, cell and kind of each row of the tables
    variable cells {
        keeper          study_keeper          kolm__and3_domino_keeper_1          footed
        {inner precharge} study_inner_precharge kolm__and3_domino_inner_precharge_1 footed
        footless        study_footless        kolm__and3_domino_footless_1        footless
        static          study_static          kolm__and3_static_1                 static
        {kit and3_1}    study_and3_kit        sky130_fd_sc_hd__and3_1             static
    }

    # columns: heading, figure, and the kinds that have it
    variable columns {
        {CLK pin (fF)}             clk_cap_ff             {footed footless}
        {clock, idle (fJ/cycle)}   clock_energy_idle_fj   {footed footless}
        {clock, active (fJ/cycle)} clock_energy_active_fj {footed footless}
        {evaluate (ps)}            evaluate_ps            {footed}
        {precharge (ps)}           precharge_ps           {footed footless}
        {data rise (ps)}           data_ps                {footed footless static}
        {data fall (ps)}           data_fall_ps           {static}
        {X rise (fJ)}              energy_rise_fj         {footed footless static}
        {X rise less CV2 (fJ)}     energy_rise_net_fj     {footed footless static}
        {X fall (fJ)}              energy_fall_fj         {footed footless static}
    }

    # cross-check bands, as a ratio either way
    variable energy_limit 1.5
    variable delay_limit 1.1

    # the study's point
    variable slew_ns 0.05
    variable load_pf 0.005

    # the lesson's figures, which its gates are compared with
    variable lesson {
        ev_a_ps          {60.8  ps {AND2 evaluate, no keeper}}
        ev_k_ps          {72.0  ps {AND2 evaluate, keeper}}
        ev_short_keeper_ps {{}  ps {AND2 evaluate, keeper at L 0.15 um}}
        pre_a_ps         {119.6 ps {AND2 precharge, no keeper}}
        pre_k_ps         {123.5 ps {AND2 precharge, keeper}}
        share_dyn_min_a  {0.795 V  {AND3 lowest dyn, no keeper}}
        share_out_max_a  {1.442 V  {AND3 highest output, no keeper}}
        share_dyn_end_a  {0.822 V  {AND3 dyn at the end, no keeper}}
        share_dyn_min_k  {0.893 V  {AND3 lowest dyn, keeper}}
        share_out_max_k  {0.145 V  {AND3 highest output, keeper}}
        share_dyn_end_k  {1.581 V  {AND3 dyn at the end, keeper}}
    }
}

proc study::lesson_lines {log_path} {
    variable lesson
    set measured [figures::read_log $log_path [dict keys $lesson]]
    set lines [list "| figure | ours | lesson | difference |" "|---|---|---|---|"]
    dict for {name entry} $lesson {
        lassign $entry theirs unit title
        set ours [format [dict get {ps %.1f V %.3f} $unit] [dict get $measured $name]]
        if {$theirs eq ""} {
            lappend lines "| $title | $ours $unit | - | - |"
        } else {
            lappend lines "| $title | $ours $unit | $theirs $unit | [format %+.1f [expr {100.0 * ($ours - $theirs) / $theirs}]] % |"
        }
    }
    return $lines
}


proc study::read_report {path} {
    set text [figures::read_input $path "report"]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return $report
}

# Row names follow the study benches: BENCH_FIGURE less its unit
proc study::row_name {bench figure} {
    return ${bench}_[regsub {_(ps|fj|ff|pct|v)$} $figure ""]
}

proc study::value {values bench figure corner} {
    figures::value $values [row_name $bench $figure] $corner
}

proc study::area {report cell} {
    variable project_root
    set key $cell.area_um2
    if {[dict exists $report figures $key]} {
        return [dict get $report figures $key]
    }
    # the kit's cell, from the kit's LEF
    set lef [figures::read_input [file join [run_deck::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] "kit LEF"]
    if {![regexp "MACRO $cell\n(?:\[^\n\]*\n)*?\\s*SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $lef -> width height]} {
        error "no area for $cell"
    }
    expr {$width * $height}
}

# Lowest of a figure over the corners, and the corner that gave it
proc study::lowest {values row} {
    variable corners
    set best ""
    foreach corner $corners {
        if {![dict exists $values "$row $corner"]} {
            error "no value of $row at $corner"
        }
        set value [dict get $values "$row $corner"]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $corner]
        }
    }
    return $best
}

# Items that failed or are open, and stretch rows that missed
proc study::misses {report} {
    set found {}
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            if {[dict get $item status] in {pass na}} {
                continue
            }
            if {[string match pending/* [dict get $item name]]} {
                continue
            }
            lappend found "$check: [dict get $item name]: [dict get $item text]"
        }
        if {[dict exists $body notes]} {
            foreach note [dict get $body notes] {
                if {[string match "stretch row *, missed:*" $note]} {
                    lappend found "$check: $note"
                }
            }
        }
    }
    return $found
}

# Delay of one arc at the study's point from a Liberty of kolm's layout,
# interpolated in the table
proc study::liberty_delay {text cell pin table} {
    variable slew_ns
    variable load_pf
    set body [char::cell_body $text $cell]
    set group ""
    foreach part [lrange [split [string map [list "timing () \{" \x01] $body] \x01] 1 end] {
        if {[string first "related_pin : \"$pin\";" $part] >= 0} {
            set group $part
        }
    }
    set pattern [string map [list TABLE $table] {TABLE \("kolm_delay"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\(([^;]+)\);}]
    if {$group eq "" || ![regexp $pattern $group -> slews loads rows]} {
        error "cell $cell has no $table table from $pin"
    }
    set slews [split [string map {" " ""} $slews] ,]
    set loads [split [string map {" " ""} $loads] ,]
    set grid [lmap row [regexp -all -inline {"[^"]+"} $rows] {split [string map {{"} "" " " ""} $row] ,}]
    interpolate $slews $loads $grid $slew_ns $load_pf
}

proc study::bracket {index value} {
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$value < [lindex $index $i+1]} {
            break
        }
    }
    return $i
}

proc study::interpolate {slews loads grid slew load} {
    set i [bracket $slews $slew]
    set j [bracket $loads $load]
    set x0 [lindex $slews $i]
    set x1 [lindex $slews $i+1]
    set y0 [lindex $loads $j]
    set y1 [lindex $loads $j+1]
    set fx [expr {($slew - $x0) / ($x1 - $x0)}]
    set fy [expr {($load - $y0) / ($y1 - $y0)}]
    expr {[lindex $grid $i $j] * (1 - $fx) * (1 - $fy) + [lindex $grid $i+1 $j] * $fx * (1 - $fy)
        + [lindex $grid $i $j+1] * (1 - $fx) * $fy + [lindex $grid $i+1 $j+1] * $fx * $fy}
}

# The cross-checks: returns a list of lines for the report, and errors on
# any result outside its band
proc study::cross_checks {values liberties} {
    variable cells
    variable corners
    variable energy_limit
    variable delay_limit
    set lines {}
    set failures {}
    foreach {name bench cell kind} $cells {
        if {$kind ni {footed footless}} {
            continue
        }
        foreach corner $corners {
            set vdd [dict get $run_deck::corners $corner vdd]
            set cv2 [expr {[value $values $bench clk_cap_ff $corner] * $vdd * $vdd}]
            set idle [value $values $bench clock_energy_idle_fj $corner]
            set verdict [figures::ratio_within $idle $cv2 $energy_limit]
            lappend lines "| $name | $corner | idle clock energy | [format %.2f $idle] fJ | C V^2 [format %.2f $cv2] fJ | [format %.2f [dict get $verdict ratio]] |"
            if {![dict get $verdict pass]} {
                lappend failures "$name at $corner: idle clock energy $idle fJ against C V^2 $cv2 fJ"
            }
        }
    }
    foreach {name bench cell kind} $cells {
        if {![string match kolm__* $cell]} {
            continue
        }
        set arcs {data_ps {A cell_rise}}
        switch -- $kind {
            footed {lappend arcs evaluate_ps {CLK cell_rise} precharge_ps {CLK cell_fall}}
            footless {lappend arcs precharge_ps {CLK cell_fall}}
            static {lappend arcs data_fall_ps {A cell_fall}}
        }
        foreach corner $corners {
            foreach {figure arc} $arcs {
                set bench_ps [value $values $bench $figure $corner]
                set table_ps [expr {1000.0 * [liberty_delay [dict get $liberties $corner] $cell {*}$arc]}]
                set verdict [figures::ratio_within $bench_ps $table_ps $delay_limit]
                lappend lines "| $name | $corner | [string map {_ps ""} $figure] | [format %.1f $bench_ps] ps | table [format %.1f $table_ps] ps | [format %.3f [dict get $verdict ratio]] |"
                if {![dict get $verdict pass]} {
                    lappend failures "$name $figure at $corner: $bench_ps ps against $table_ps ps in the Liberty"
                }
            }
        }
    }
    if {[llength $failures] > 0} {
        error "cross-check failed: [join $failures {; }]"
    }
    return $lines
}

proc study::write {values report liberties lesson_log run} {
    variable cells
    variable columns
    variable corners
    set lines [list "# AND3 study" "" \
        "Written by scripts/study/report.tcl from signoff's figures of the $run." \
        "Every figure is at 50 ps input transition (20 % to 80 %) and 5 fF on X, on" \
        "the netlists that signoff extract writes, the kit's and3_1 included. A dash" \
        "marks a figure the cell does not have: the static cells have no clock, and" \
        "the footless cell has no evaluate from CLK, because its inputs rise after" \
        "CLK." ""]
    foreach corner $corners {
        set heading [list cell {area (um2)}]
        foreach {title figure kinds} $columns {
            lappend heading $title
        }
        lappend lines "## $corner" "" "| [join $heading { | }] |" "|[string repeat ---| [llength $heading]]"
        foreach {name bench cell kind} $cells {
            set row [list $name [format %.3f [area $report $cell]]]
            foreach {title figure kinds} $columns {
                if {$kind in $kinds} {
                    lappend row [format %.1f [value $values $bench $figure $corner]]
                } else {
                    lappend row -
                }
            }
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }

    lappend lines "## Lowest dynamic node" "" \
        "Lowest dyn over the charge-sharing window, at the corner that gave it." "" \
        "| cell | lowest dyn (V) | corner |" "|---|---|---|"
    foreach {name bench cell kind} $cells {
        if {$kind ni {footed footless}} {
            continue
        }
        set key [string map {study_ charge_sharing_} $bench]_lowest_dyn
        lassign [lowest $values $key] value corner
        lappend lines "| $name | [format %.3f $value] | $corner |"
    }

    lappend lines "" "## Cross-checks" "" \
        "Idle clock energy against C V^2 from the measured CLK capacitance (within" \
        "1.5 times), and each delay against the Liberty table at the same point" \
        "(within 10 %)." "" "| cell | corner | figure | bench | against | ratio |" "|---|---|---|---|---|---|"
    lappend lines {*}[cross_checks $values $liberties]

    lappend lines "" "## The lesson's gates" "" \
        "The lesson's two-input domino AND and its three-input charge-sharing case," \
        "rebuilt as schematics from its sizes in benches/lesson_domino_cells.spice and" \
        "run at tt by benches/lesson_domino.sp. Devices are nfet_01v8 and pfet_01v8 at" \
        "L 0.15 um, edges 50 ps from 20 % to 80 %, 5 fF on each output, and the" \
        "charge-sharing stimulus is our own benches'; the lesson states none of these." \
        "These are comparisons, not pass marks." ""
    lappend lines {*}[lesson_lines $lesson_log]

    lappend lines "" "## Misses" ""
    set misses [misses $report]
    if {[llength $misses] == 0} {
        lappend lines "None."
    } else {
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
    return [join $lines \n]
}

proc study::main {arguments} {
    variable project_root
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh report.tcl VALUES_CSV REPORT_JSON LESSON_LOG OUTPUT RUN_NAME"
        return 2
    }
    lassign $arguments values_path report_path lesson_log output run
    if {[catch {
        set values [figures::read_values $values_path]
        set report [read_report $report_path]
        set liberties {}
        foreach {corner file} {tt kolm__tt_025C_1v80.lib ss kolm__ss_100C_1v60.lib} {
            dict set liberties $corner [figures::read_input [file join $project_root lib $file] Liberty]
        }
        set text [write $values $report $liberties $lesson_log $run]
    } message]} {
        puts stderr "study: $message"
        return 1
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [study::main $argv]
}
