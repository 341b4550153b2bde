# The AND3 study report, from signoff's figures and the Liberty
#
#   tclsh scripts/study/report.tcl VALUES_CSV REPORT_JSON LESSON_LOG OUTPUT RUN_NAME
#
# VALUES_CSV and REPORT_JSON are what signoff run writes (spec/values.csv and
# report.json), LESSON_LOG the ngspice output of benches/lesson_domino.sp at
# tt. OUTPUT is the Markdown report, and RUN_NAME names the run in it.
# Three cross-checks run on the way, and each can stop the report: every
# domino cell's idle clock energy against C V^2 from its measured CLK
# capacitance, every study delay against the Liberty table at 50 ps and
# 5 fF (the kit's and3_1 against the Liberty that our characteriser wrote
# for it under build/kit_and3), and A's capacitance at the Liberty's
# transition against its rise_capacitance. Exits 1 on a missing or garbled
# input or a failed cross-check.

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
        {A pin (fF)}               a_cap_ff               {footed footless static}
        {largest data pin (fF)}    largest_data_cap       {footed footless static}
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
    variable capacitance_limit 1.1

    # the study's point
    variable slew_ns 0.05
    variable load_pf 0.005

    # The lesson's figures beside ours: its value, unit, title, and the
    # settings rerun at their other choice. The keeper's level at the end
    # is its 4 ns table row, and its text gives 1.581 V for the same climb.
    variable lesson {
        ev_a_ps            {60.8  ps {AND2 evaluate, no keeper} {edge hvt}}
        ev_k_ps            {72.0  ps {AND2 evaluate, keeper} {edge hvt}}
        ev_short_keeper_ps {{}    ps {AND2 evaluate, keeper at L 0.15 um} {}}
        ev_keeper_gate_ps  {{}    ps {AND2 evaluate, no keeper, the L 1 um keeper's gate on out} {}}
        pre_a_ps           {119.6 ps {AND2 precharge, no keeper} {edge hvt}}
        pre_k_ps           {123.5 ps {AND2 precharge, keeper} {edge hvt}}
        share_dyn_min_a    {0.795 V  {AND3 lowest dyn, no keeper} {edge c_early hvt}}
        share_out_max_a    {1.442 V  {AND3 highest output, no keeper} {edge c_early hvt}}
        share_dyn_end_a    {0.822 V  {AND3 dyn at 4 ns, no keeper} {edge c_early hvt}}
        share_dyn_min_k    {0.893 V  {AND3 lowest dyn, keeper} {edge c_early hvt}}
        share_out_max_k    {0.145 V  {AND3 highest output, keeper} {edge c_early hvt}}
        share_dyn_end_k    {1.619 V  {AND3 dyn at 4 ns, keeper} {edge c_early hvt}}
    }
    variable lesson_text {share_dyn_end_k 1.581}
    variable settings {
        edge    {83.3 ps edges}
        c_early {c falling at 2.2 ns}
        hvt     {pfet_01v8_hvt PMOS}
    }
    variable lesson_limit_pct 2.0
}

proc study::difference_pct {ours theirs} {
    expr {100.0 * ($ours - $theirs) / $theirs}
}

proc study::lesson_figures {log_path} {
    variable lesson
    set names {}
    dict for {name entry} $lesson {
        lappend names $name
        foreach setting [lindex $entry 3] {
            lappend names ${name}_$setting
        }
    }
    figures::read_log $log_path $names
}

# The setting whose other choice comes closest to the lesson's figure, or
# nothing when none comes closer than our own choice
proc study::closest_setting {measured name theirs settings} {
    set best ""
    set best_pct [expr {abs([difference_pct [dict get $measured $name] $theirs])}]
    foreach setting $settings {
        set pct [expr {abs([difference_pct [dict get $measured ${name}_$setting] $theirs])}]
        if {$pct < $best_pct} {
            set best $setting
            set best_pct $pct
        }
    }
    return $best
}

proc study::lesson_value {unit value} {
    format "[dict get {ps %.1f V %.3f} $unit] %s" $value $unit
}

# Our figures at our choices beside the lesson's
proc study::lesson_lines {measured} {
    variable lesson
    variable lesson_text
    set lines [list "| figure | ours | lesson | difference |" "|---|---|---|---|"]
    dict for {name entry} $lesson {
        lassign $entry theirs unit title
        set ours [dict get $measured $name]
        if {$theirs eq ""} {
            lappend lines "| $title | [lesson_value $unit $ours] | - | - |"
            continue
        }
        set lesson_cell "$theirs $unit"
        set difference_cell [format "%+.1f %%" [difference_pct $ours $theirs]]
        if {[dict exists $lesson_text $name]} {
            set text [dict get $lesson_text $name]
            append lesson_cell " (its text: $text $unit)"
            append difference_cell [format " (%+.1f %% from %s %s)" [difference_pct $ours $text] $text $unit]
        }
        lappend lines "| $title | [lesson_value $unit $ours] | $lesson_cell | $difference_cell |"
    }
    return $lines
}

# Every figure at each setting's other choice, then a line for each figure
# over the limit naming the setting that comes closest
proc study::setting_lines {measured} {
    variable lesson
    variable settings
    variable lesson_limit_pct
    set heading [list figure lesson {our choices}]
    dict for {setting title} $settings {
        lappend heading $title
    }
    set lines [list "| [join $heading { | }] |" "|[string repeat ---| [llength $heading]]"]
    set wide {}
    dict for {name entry} $lesson {
        lassign $entry theirs unit title run
        if {$theirs eq ""} {
            continue
        }
        set row [list $title "$theirs $unit"]
        foreach setting [concat {{}} [dict keys $settings]] {
            if {$setting eq ""} {
                set key $name
            } elseif {$setting in $run} {
                set key ${name}_$setting
            } else {
                lappend row -
                continue
            }
            set value [dict get $measured $key]
            lappend row [format "%s (%+.1f %%)" [lesson_value $unit $value] [difference_pct $value $theirs]]
        }
        lappend lines "| [join $row { | }] |"
        if {abs([difference_pct [dict get $measured $name] $theirs]) > $lesson_limit_pct} {
            lappend wide $name
        }
    }

    lappend lines ""
    if {[llength $wide] == 0} {
        lappend lines "No figure differs from the lesson's by more than $lesson_limit_pct %."
    }
    foreach name $wide {
        lassign [dict get $lesson $name] theirs unit title run
        set ours [dict get $measured $name]
        set line [format "- %s differs by %+.1f %%." $title [difference_pct $ours $theirs]]
        set setting [closest_setting $measured $name $theirs $run]
        if {$setting eq ""} {
            append line " No setting run brings it closer to the lesson's."
        } else {
            set other [dict get $measured ${name}_$setting]
            append line [format " It comes closest with %s, at %s (%+.1f %%)" [dict get $settings $setting] \
                [lesson_value $unit $other] [difference_pct $other $theirs]]
            if {($ours - $theirs) * ($other - $theirs) < 0} {
                append line ", so the lesson's figure lies between our two choices of that setting."
            } else {
                append line "."
            }
        }
        lappend lines $line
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

# The largest of a cell's A, B and C capacitance, and its pin
proc study::largest_pin {values bench corner} {
    set best ""
    foreach pin {a b c} {
        set value [value $values $bench ${pin}_cap_ff $corner]
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value [string toupper $pin]]
        }
    }
    return $best
}

proc study::cell_figure {values bench figure corner} {
    if {$figure eq "largest_data_cap"} {
        lassign [largest_pin $values $bench $corner] value pin
        return "[format %.2f $value] ($pin)"
    }
    set value [value $values $bench $figure $corner]
    if {[string match *_cap_ff $figure]} {
        return [format %.2f $value]
    }
    format %.1f $value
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

# Delay of one arc at the study's point from a Liberty that our characteriser wrote,
# interpolated in the table
proc study::liberty_delay {text cell pin table} {
    variable slew_ns
    variable load_pf
    set body [char::cell_body $text $cell]
    set pattern [string map [list TABLE $table] {TABLE \("kolm_delay"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\(([^;]+)\);}]
    set found 0
    foreach part [lrange [split [string map [list "timing () \{" \x01] $body] \x01] 1 end] {
        if {[string first "related_pin : \"$pin\";" $part] >= 0 && [regexp $pattern $part -> slews loads rows]} {
            incr found
        }
    }
    if {$found == 0} {
        error "cell $cell has no $table table from $pin"
    } elseif {$found > 1} {
        error "cell $cell has $found $table tables from $pin"
    }
    set slews [split [string map {" " ""} $slews] ,]
    set loads [split [string map {" " ""} $loads] ,]
    set grid [lmap row [regexp -all -inline {"[^"]+"} $rows] {split [string map {{"} "" " " ""} $row] ,}]
    interpolate $slews $loads $grid $slew_ns $load_pf
}

# A pin's rise capacitance in fF from a Liberty of kolm's layout
proc study::liberty_capacitance {text cell pin} {
    set value [char::pin_value $text $cell $pin rise_capacitance]
    if {$value <= 0} {
        error "cell $cell gives pin $pin a rise_capacitance of $value"
    }
    expr {1000.0 * $value}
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
    variable capacitance_limit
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
    foreach {name bench cell kind} $cells {
        if {![string match kolm__* $cell]} {
            continue
        }
        foreach corner $corners {
            set bench_ff [value $values $bench a_cap_lib_ff $corner]
            set table_ff [liberty_capacitance [dict get $liberties $corner] $cell A]
            set verdict [figures::ratio_within $bench_ff $table_ff $capacitance_limit]
            lappend lines "| $name | $corner | A pin at 122.5 ps | [format %.3f $bench_ff] fF | rise_capacitance [format %.3f $table_ff] fF | [format %.3f [dict get $verdict ratio]] |"
            if {![dict get $verdict pass]} {
                lappend failures "$name A pin capacitance at $corner: $bench_ff fF against $table_ff fF in the Liberty"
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
    variable energy_limit
    variable delay_limit
    variable capacitance_limit
    set lines [list "# AND3 study" "" \
        "Written by scripts/study/report.tcl from signoff's figures of the $run." \
        "Every figure is at 50 ps input transition (20 % to 80 %) and 5 fF on X, on" \
        "the netlists that signoff extract writes, the kit's and3_1 included. A dash" \
        "marks a figure the cell does not have: the static cells have no clock, and" \
        "the footless cell has no evaluate from CLK, because its inputs rise after" \
        "CLK. A pin's capacitance is the charge it draws over one rising edge divided" \
        "by the supply, with the other inputs low and CLK low for a footed cell or" \
        "high for a footless one, as the Liberty takes it. The largest data pin names" \
        "which of A, B and C it is." ""]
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
                    lappend row [cell_figure $values $bench $figure $corner]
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

    # bands as the checks apply them
    set energy_band [format %g $energy_limit]
    set delay_pct [format %g [expr {100.0 * ($delay_limit - 1.0)}]]
    set capacitance_pct [format %g [expr {100.0 * ($capacitance_limit - 1.0)}]]
    lappend lines "" "## Cross-checks" "" \
        "Idle clock energy against C V^2 from the measured CLK capacitance (within" \
        "$energy_band times), each delay against the Liberty table at the same point (within" \
        "$delay_pct %), and A's capacitance with A rising in 122.5 ps, the Liberty's pin" \
        "transition, against the Liberty's rise_capacitance (within $capacitance_pct %)." \
        "The kit's and3_1 is held to the Liberty that our characteriser writes for it" \
        "from the same extracted netlist, not to the kit's own tables." "" "| cell | corner | figure | bench | against | ratio |" "|---|---|---|---|---|---|"
    lappend lines {*}[cross_checks $values $liberties]

    set measured [lesson_figures $lesson_log]
    lappend lines "" "## The lesson's gates" "" \
        "The lesson's two-input domino AND and its three-input charge-sharing case are" \
        "rebuilt as schematics from its sizes in benches/lesson_domino_cells.spice and" \
        "run at tt by benches/lesson_domino.sp with the lesson's timing. CLK rises at" \
        "1 ns, falls at 2 ns and rises at 3 ns, and a rises at 3.3 ns. Each edge takes" \
        "50 ps from 0 to 100 %, which puts the clock's half-supply points at 1.025 ns" \
        "and 2.025 ns, where the lesson's delays start. Delays run between half-supply" \
        "points. Levels are taken over the second evaluate (3 ns to 4 ns) and at 4 ns," \
        "the lesson's last table row. The lesson states its sizes, supply and 5 fF" \
        "load but not its edge shape, device flavours or when c falls, so we take" \
        "nfet_01v8 and pfet_01v8 at L 0.15 um, 5 fF on every output, and c falling" \
        "at 2.5 ns, the middle of the precharge. These are comparisons, not pass marks." ""
    lappend lines {*}[lesson_lines $measured]
    lappend lines "" \
        "Each figure again with one setting changed, in a copy of the gates in the same" \
        "run: every edge 83.3 ps (50 ps from 20 % to 80 %, our study's edges), c falling" \
        "0.2 ns into the precharge (our charge-sharing benches' timing), or every PMOS" \
        "pfet_01v8_hvt (the flavour of the kit's standard cells). The kit has no" \
        "pfet_01v8_lvt model at L 0.15 um. Below the table, each figure more than" \
        "$study::lesson_limit_pct % from the lesson's is traced to the setting whose other choice comes" \
        "closest to it." ""
    lappend lines {*}[setting_lines $measured]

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
        foreach {corner file} {tt tt_025C_1v80.lib ss ss_100C_1v60.lib} {
            dict set liberties $corner "[figures::read_input [file join $project_root lib kolm__$file] Liberty]\n[
                figures::read_input [file join $project_root build kit_and3 lib kit_and3__$file] "kit cells' Liberty"]"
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
