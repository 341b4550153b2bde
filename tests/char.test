# scripts/char: the characteriser, its Liberty and Verilog, and its cross-checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts char characterise.tcl]
source [file join $project_root scripts char liberty.tcl]
source [file join $project_root scripts char step_check.tcl]
source [file join $project_root scripts char clock_capacitance.tcl]
source [file join $project_root scripts char constraint_check.tcl]

set char_cases [file join $cases_dir char]
set grid_slews $char::slews
set grid_loads $char::loads

# An arc log for the whole grid: delay grows with slew and load
proc arc_log {{skip -1} {extra ""}} {
    global grid_slews grid_loads
    set lines {}
    set index 0
    foreach slew $grid_slews {
        foreach load $grid_loads {
            if {$index != $skip} {
                lappend lines [format "point %.7ge-9 %.7ge-12 %g %g %g" $slew $load \
                    [expr {(100 + 10 * $index) * 1e-12}] 5e-11 2e-14]
            }
            incr index
        }
    }
    if {$extra ne ""} {
        lappend lines $extra
    }
    join $lines \n
}

# A constraint log in the order the points are run: each value is the
# point's place in the table less 200 ps, bracketed by 1 ps and 7 runs
proc constraint_log {{changes {}}} {
    set lines {}
    foreach {row column} [char::constraint_order] {
        set slew [lindex $char::constraint_slews $row]
        set clock_slew [lindex $char::constraint_slews $column]
        set value [expr {(10 * ($row * 3 + $column) - 200) * 1e-12}]
        set words [list constraint [format %.7ge-9 $slew] [format %.7ge-9 $clock_slew] \
            [format %g $value] [format %g [expr {$value - 1e-12}]] 7]
        if {[dict exists $changes $row,$column]} {
            set words [dict get $changes $row,$column]
        }
        if {$words ne ""} {
            lappend lines [join $words]
        }
    }
    join $lines \n
}

# A result folder for every run of one corner, each arc with the grid's
# delays, pins with the given capacitances and leakage in every state
proc fake_results {folder corner {rise_cap 0.001} {fall_cap 0.002}} {
    global grid_slews grid_loads
    foreach cell [dict keys $char::cells] {
        foreach name [char::runs $cell] {
            switch -- $name {
                pins {
                    set result {}
                    foreach pin [char::inputs $cell] {
                        dict set result $pin [lmap slew $grid_slews {list 0.001 0.002 $rise_cap $fall_cap}]
                    }
                }
                leakage {
                    set result {}
                    foreach state [char::leakage_states $cell] {
                        dict set result [char::when $state] 0.02
                    }
                }
                default {
                    if {$name in [char::constraint_runs $cell]} {
                        set result [char::read_constraint [constraint_log]]
                    } else {
                        set result [char::read_points [arc_log]]
                    }
                }
            }
            file mkdir [file join $folder $corner $cell $name]
            set channel [open [file join $folder $corner $cell $name result.tcl] w]
            puts $channel [list $corner $cell $name $result]
            close $channel
        }
    }
}

# A project root with the static cell's schematic standing in for its
# extracted netlist, so that decks run without make. The kit's devices are
# subcircuits, so its M lines become X lines.
proc scratch_root {{netlist ""}} {
    global project_root
    set root [make_scratch char_root]
    file mkdir [file join $root build extracted]
    set target [file join $root build extracted kolm__and3_static_1.spice]
    if {$netlist eq ""} {
        set text [read_text [file join $project_root cells kolm__and3_static_1 kolm__and3_static_1.spice]]
        set channel [open $target w]
        puts $channel [regsub -all -line {^M} $text X]
        close $channel
    } else {
        file copy $netlist $target
    }
    return $root
}

proc with_root {root script} {
    set saved $char::project_root
    set char::project_root $root
    try {
        uplevel 1 $script
    } finally {
        set char::project_root $saved
    }
}

proc with_grid {slews loads script} {
    set saved [list $char::slews $char::loads]
    set char::slews $slews
    set char::loads $loads
    try {
        uplevel 1 $script
    } finally {
        lassign $saved char::slews char::loads
    }
}

# Exit status and output of a char script run as a command
proc char_command {name args} {
    global project_root
    script_command [file join $project_root scripts char $name.tcl] {*}$args
}

# corners
test char-corner-names {each corner runs at the process, temperature and supply that its Liberty name states} -body {
    lmap {corner name} $char::corner_names {
        regexp {^kolm__([a-z]+)_([0-9]+)C_([0-9])v([0-9]+)$} $name -> section temp volts hundredths
        set settings [char::corner $corner]
        list $corner [expr {$section eq [dict get $settings section]}] \
            [expr {[scan $temp %d] == [dict get $settings temp]}] \
            [expr {abs($volts + [scan $hundredths %d] / 100.0 - [dict get $settings vdd]) < 1e-9}]
    }
} -result {{tt 1 1 1} {ss 1 1 1}}

# arc points
test char-points {a whole grid is read in ns and pJ} -body {
    set points [char::read_points [arc_log]]
    list [llength $points] [lindex $points 0] [format %.3f [lindex $points end 0]]
} -result {49 {0.1 0.05 0.02} 0.580}

test char-points-short {a grid with a point missing is an error} -body {
    char::read_points [arc_log 10]
} -returnCodes error -result {48 points where the grid has 49}

test char-points-long {a grid with a point too many is an error} -body {
    char::read_points [arc_log -1 "point 1e-9 1e-12 1e-10 1e-10 1e-14"]
} -returnCodes error -result {50 points where the grid has 49}

test char-points-slew-echo {a point run at another slew is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12" "point 0.010001e-9 0.0005e-12"} [arc_log]]
} -returnCodes error -match glob -result {point 1 was run at 0.010001e-9 and 0.0005e-12*}

test char-points-load-echo {a point run at another load is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12" "point 0.01e-9 0.000501e-12"} [arc_log]]
} -returnCodes error -match glob -result {point 1 was run at*}

test char-points-echo-rounding {an echo within a part in a million is the grid point} -body {
    llength [char::read_points [string map {"point 0.01e-9 0.0005e-12" "point 0.0100000049e-9 0.0005e-12"} [arc_log]]]
} -result 49

test char-points-failed-measure {a measure that failed stops the run} -body {
    char::read_points "[arc_log]\n meas tran t_out when v(x)=0.9 rise=1 td=2.999n failed!"
} -returnCodes error -match glob -result {ngspice: meas tran t_out*failed!}

test char-points-error {an ngspice error stops the run} -body {
    char::read_points "Error: measure  t_out  when(WHEN) : out of interval\n[arc_log]"
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test char-points-empty-value {a point without its values is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12 1e-10 5e-11 2e-14" "point 0.01e-9 0.0005e-12"} [arc_log]]
} -returnCodes error -result {unparsed line: point 0.01e-9 0.0005e-12}

test char-points-garbled {a value that is no number is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12 1e-10" "point 0.01e-9 0.0005e-12 &delay"} [arc_log]]
} -returnCodes error -result {point 1: "&delay" is not a number}

test char-points-zero-delay {a delay of zero is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12 1e-10" "point 0.01e-9 0.0005e-12 0"} [arc_log]]
} -returnCodes error -match glob -result {point 1: delay 0.0 ns*}

test char-points-least-delay {a delay of a femtosecond is kept} -body {
    format %.3g [lindex [char::read_points [string map {"point 0.01e-9 0.0005e-12 1e-10" "point 0.01e-9 0.0005e-12 1e-15"} [arc_log]]] 0 0]
} -result 1e-06

test char-points-negative-transition {a negative transition is an error} -body {
    char::read_points [string map {"point 0.01e-9 0.0005e-12 1e-10 5e-11" "point 0.01e-9 0.0005e-12 1e-10 -5e-11"} [arc_log]]
} -returnCodes error -match glob -result {point 1: *must be positive}

# pins and leakage
test char-pins-missing {a pin without lines is an error} -body {
    char::read_pins [join [lmap slew $grid_slews {format "pin A %.7ge-9 1e-15 1e-15 1e-15 1e-15" $slew}] \n] {A B}
} -returnCodes error -result {pin B does not have one line for each of the 7 slews}

test char-pins-zero-capacitance {a pin of no capacitance is an error} -body {
    char::read_pins [join [lmap slew $grid_slews {format "pin A %.7ge-9 1e-15 1e-15 0 1e-15" $slew}] \n] {A}
} -returnCodes error -match glob -result {pin A at 0.01 ns: capacitance must be positive}

test char-side-state {the other inputs sit low, except a footless cell's CLK, which sits high} -body {
    list [char::side_state kolm__and3_domino_keeper_1 A] [char::side_state kolm__and3_domino_footless_1 B] \
        [char::side_state kolm__and3_domino_footless_1 CLK] [char::side_state kolm__and3_static_1 C]
} -result {{B 0 C 0 CLK 0} {A 0 C 0 CLK 1} {A 0 B 0 C 0} {A 0 B 0}}

# The deck is only written, not run, so an empty file stands in for the netlist.
test char-pins-deck-side-state {the footless pins deck holds CLK high while A toggles} -body {
    set root [make_scratch char_root]
    file mkdir [file join $root build extracted]
    close [open [file join $root build extracted kolm__and3_domino_footless_1.spice] w]
    with_root $root {
        set deck [split [char::pins_deck tt kolm__and3_domino_footless_1] \n]
    }
    set start [lsearch -exact $deck "alterparam low_a=0"]
    lrange $deck $start [expr {$start + 7}]
} -result {{alterparam low_a=0} {alterparam high_a=1.8} {alterparam low_b=0.0} {alterparam high_b=0.0} {alterparam low_c=0.0} {alterparam high_c=0.0} {alterparam low_clk=1.8} {alterparam high_clk=1.8}}

test char-leakage-states {each kind allows its own states} -body {
    lmap cell {kolm__and3_domino_keeper_1 kolm__and3_domino_footless_1 kolm__and3_static_1} {
        llength [char::leakage_states $cell]
    }
} -result {16 9 8}

test char-leakage-footless {the only footless state with CLK low has every input low} -body {
    lsearch -all -inline [lmap state [char::leakage_states kolm__and3_domino_footless_1] {char::when $state}] *!CLK
} -result {!A&!B&!C&!CLK}

test char-leakage-missing {a state without its line is an error} -body {
    char::read_leakage "state 1 1e-11" [char::leakage_states kolm__and3_static_1]
} -returnCodes error -match glob -result {no leakage for state*}

test char-leakage-twice {a state given twice is an error} -body {
    char::read_leakage "state 1 1e-11\nstate 1 2e-11" [char::leakage_states kolm__and3_static_1]
} -returnCodes error -result {state !A&!B&!C twice}

test char-leakage-index {a state beyond the list is an error} -body {
    char::read_leakage "state 9 1e-11" [char::leakage_states kolm__and3_static_1]
} -returnCodes error -result {unparsed line: state 9 1e-11}

# decks as written
# Every run of every cell at one corner, as a dict of "CELL RUN" to the
# deck's lines. Empty files stand in for the netlists.
proc written_decks {corner} {
    set root [make_scratch char_root]
    file mkdir [file join $root build extracted]
    foreach cell [dict keys $char::cells] {
        close [open [file join $root build extracted $cell.spice] w]
    }
    set decks {}
    with_root $root {
        foreach cell [dict keys $char::cells] {
            foreach name [char::runs $cell] {
                dict set decks "$cell $name" [split [char::deck $corner $cell $name] \n]
            }
        }
    }
    return $decks
}

proc deck_kind {cell name} {
    if {$name in {pins leakage}} {
        return $name
    }
    if {$name in [char::constraint_runs $cell]} {
        return constraint
    }
    return arc
}

test char-deck-header {every deck begins with its title, then reads the kit's models and the cell's netlist} -body {
    set kinds {}
    set wrong {}
    dict for {run deck} [written_decks ss] {
        lassign $run cell name
        lappend kinds [deck_kind $cell $name]
        if {[lindex $deck 0] ne "kolm characterisation: $cell $name at ss"
                || [llength [lsearch -all -regexp $deck {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$}]] != 1
                || [llength [lsearch -all -regexp $deck "^\\.include \\S+/build/extracted/$cell\\.spice\$"]] != 1} {
            lappend wrong $run
        }
    }
    list [lsort -unique $kinds] $wrong
} -result {{arc constraint leakage pins} {}}

test char-deck-one-thread {every deck runs ngspice on exactly one thread} -body {
    set kinds {}
    set wrong {}
    dict for {run deck} [written_decks tt] {
        lappend kinds [deck_kind {*}$run]
        if {[lsearch -all -inline -regexp $deck {num_threads}] ne {{set num_threads=1}}} {
            lappend wrong $run
        }
    }
    list [lsort -unique $kinds] $wrong
} -result {{arc constraint leakage pins} {}}

test char-deck-domino-clock {a domino data arc raises CLK at 0.5 ns, well before the measured edge at 3 ns} -body {
    set decks [written_decks tt]
    lmap cell {kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1 kolm__and3_domino_footless_1} {
        lsearch -all -inline [dict get $decks "$cell b_rise"] Vclk*
    }
} -result {{{Vclk clk 0 pwl(0 0 0.5n 0 0.5833n {vdd})}} {{Vclk clk 0 pwl(0 0 0.5n 0 0.5833n {vdd})}} {{Vclk clk 0 pwl(0 0 0.5n 0 0.5833n {vdd})}}}

# ngspice runs on a reduced grid
test char-run-grid-points-differ {two grid points give different delays} -body {
    set root [scratch_root]
    with_root $root {
        with_grid {0.01 0.5} {0.001 0.05} {
            set points [char::run tt kolm__and3_static_1 a_rise [file join $root run]]
        }
    }
    set delays [lmap point $points {lindex $point 0}]
    list [llength $delays] [expr {[lindex $delays 1] > [lindex $delays 0]}] [expr {[lindex $delays 2] != [lindex $delays 0]}]
} -result {4 1 1}

test char-run-failed-measure {a deck whose measure fails stops the run} -body {
    set root [scratch_root [file join $char_cases stuck_low.spice]]
    with_root $root {
        with_grid {0.01} {0.001} {
            char::run tt kolm__and3_static_1 a_rise [file join $root run]
        }
    }
} -returnCodes error -match glob -result {*ngspice reported an error*}

test char-run-missing-netlist {a missing extracted netlist is an error} -body {
    set root [make_scratch char_root]
    with_root $root {
        char::run tt kolm__and3_static_1 a_rise [file join $root run]
    }
} -returnCodes error -match glob -result {no extracted netlist *kolm__and3_static_1.spice}

test char-run-garbled-netlist {a garbled extracted netlist is an error} -body {
    set root [scratch_root [file join $char_cases garbled.spice]]
    with_root $root {
        with_grid {0.01} {0.001} {
            char::run tt kolm__and3_static_1 a_rise [file join $root run]
        }
    }
} -returnCodes error -match glob -result {*ngspice*}

test char-run-step {a time step just above 5 ps is refused} -body {
    char::run tt kolm__and3_static_1 a_rise [make_scratch char_run] 5.001
} -returnCodes error -result {a time step of 5.001 ps is outside 0 to 5 ps}

# constraints
test char-constraint-runs {each domino data pin has a setup and a hold run, the static cell none} -body {
    list [char::constraint_runs kolm__and3_domino_keeper_1] [char::constraint_runs kolm__and3_static_1]
} -result {{a_setup a_hold b_setup b_hold c_setup c_hold} {}}

test char-constraint-forms {footed and footless pins check opposite edges} -body {
    list [char::constraint kolm__and3_domino_inner_precharge_1 b_setup] [char::constraint kolm__and3_domino_inner_precharge_1 b_hold] \
        [char::constraint kolm__and3_domino_footless_1 c_setup] [char::constraint kolm__and3_domino_footless_1 c_hold]
} -result {{B setup_rising fall setup} {B hold_falling rise hold} {C setup_falling fall setup} {C hold_rising rise hold}}

test char-constraint-unknown {a constraint run of the static cell is an error} -body {
    char::constraint kolm__and3_static_1 a_setup
} -returnCodes error -result {cell kolm__and3_static_1 has no constraint a_setup}

test char-constraint-order {each grid point is run next to the one before} -body {
    char::constraint_order
} -result {0 0 0 1 0 2 1 2 1 1 1 0 2 0 2 1 2 2}

test char-constraint-read {a snake-ordered log gives a table with a row for each input transition, each value 1 ps to the safe side} -body {
    lmap value [char::read_constraint [constraint_log]] {format %.4f $value}
} -result {-0.1990 -0.1890 -0.1790 -0.1690 -0.1590 -0.1490 -0.1390 -0.1290 -0.1190}

test char-constraint-short {a log with a point missing is an error} -body {
    char::read_constraint [constraint_log {1,1 {}}]
} -returnCodes error -result {8 constraint points where the grid has 9}

test char-constraint-long {a log with a point too many is an error} -body {
    char::read_constraint "[constraint_log]\nconstraint 1.5e-9 1.5e-9 -1e-10 -1.01e-10 7"
} -returnCodes error -result {10 constraint points where the grid has 9}

test char-constraint-slew-echo {a point run at another input transition is an error} -body {
    char::read_constraint [constraint_log {0,1 {constraint 0.02e-9 0.1224745e-9 -1e-10 -1.01e-10 7}}]
} -returnCodes error -result {constraint point at 0.01 ns and CLK 0.1224745 ns was run at 0.02e-9 and 0.1224745e-9}

test char-constraint-clock-slew-echo {a point run at another CLK transition is an error} -body {
    char::read_constraint [constraint_log {0,1 {constraint 0.01e-9 1.5e-9 -1e-10 -1.01e-10 7}}]
} -returnCodes error -result {constraint point at 0.01 ns and CLK 0.1224745 ns was run at 0.01e-9 and 1.5e-9}

test char-constraint-bracket-at-resolution {a bracket of exactly 1 ps is kept} -body {
    format %.4f [lindex [char::read_constraint [constraint_log {2,2 {constraint 1.5e-9 1.5e-9 -1e-10 -1.01e-10 12}}]] end]
} -result -0.0990

test char-constraint-bracket-wide {a bracket just over 1 ps is an error} -body {
    char::read_constraint [constraint_log {2,2 {constraint 1.5e-9 1.5e-9 -1e-10 -1.012e-10 12}}]
} -returnCodes error -match glob -result {constraint point at 1.5 ns and CLK 1.5 ns is not bracketed: *}

test char-constraint-bracket-reversed {a bracket whose wrong side lies above its right side is an error} -body {
    char::read_constraint [constraint_log {1,0 {constraint 0.1224745e-9 0.01e-9 -1.01e-10 -1e-10 12}}]
} -returnCodes error -match glob -result {constraint point at 0.1224745 ns and CLK 0.01 ns is not bracketed: *}

test char-constraint-tries {a point that used every run is an error, one run fewer is kept} -body {
    set most $char::most_tries
    list [catch {char::read_constraint [constraint_log [list 0,0 "constraint 0.01e-9 0.01e-9 -1e-10 -1.01e-10 $most"]]}] \
        [catch {char::read_constraint [constraint_log [list 0,0 "constraint 0.01e-9 0.01e-9 -1e-10 -1.01e-10 [expr {$most - 1}]"]]}]
} -result {1 0}

test char-constraint-garbled {a value that is no number is an error} -body {
    char::read_constraint [constraint_log {0,2 {constraint 0.01e-9 1.5e-9 -1e-10x -1.01e-10 7}}]
} -returnCodes error -match glob -result {constraint point at 0.01 ns and CLK 1.5 ns: "-1e-10x" is not a number}

test char-constraint-error {an ngspice error stops the run} -body {
    char::read_constraint "Error: TSTOP is invalid, must be greater than zero.\n[constraint_log]"
} -returnCodes error -result {ngspice: Error: TSTOP is invalid, must be greater than zero.}

# The keeper cell's schematic at one grid point, bisected once from a bracket
# wholly above the value and once from one wholly below, must give the same
# value
proc keeper_root {} {
    global project_root
    set root [make_scratch char_root]
    file mkdir [file join $root build extracted]
    set text [read_text [file join $project_root cells kolm__and3_domino_keeper_1 kolm__and3_domino_keeper_1.spice]]
    set channel [open [file join $root build extracted kolm__and3_domino_keeper_1.spice] w]
    puts $channel [regsub -all -line {^M} $text X]
    close $channel
    return $root
}

test char-run-constraint-both-sides {a bisection from above and from below finds the same value} -body {
    set root [keeper_root]
    set saved [list $char::constraint_slews $char::first_seed_ns $char::first_bracket_ns]
    set values {}
    try {
        set char::constraint_slews {0.1224745}
        set char::first_bracket_ns 0.02
        foreach seed {0.2 -0.6} {
            set char::first_seed_ns $seed
            with_root $root {
                lappend values [char::run tt kolm__and3_domino_keeper_1 a_setup [file join $root run$seed]]
            }
        }
    } finally {
        lassign $saved char::constraint_slews char::first_seed_ns char::first_bracket_ns
    }
    set tries [lmap seed {0.2 -0.6} {
        regexp -line {^constraint \S+ \S+ \S+ \S+ (\d+)} [read_text [file join $root run$seed run.log]] -> count
        set count
    }]
    list [expr {abs([lindex $values 0] - [lindex $values 1]) <= 0.001}] [expr {[lindex $values 0] < 0}] \
        [expr {[lindex $tries 0] > 7 && [lindex $tries 1] > 7}]
} -result {1 1 1}

# Liberty
proc fake_library {{rise_cap 0.001} {fall_cap 0.002}} {
    global project_root
    set folder [make_scratch char_results]
    fake_results $folder tt $rise_cap $fall_cap
    set output [file join $folder out.lib]
    char::write_liberty tt $folder $output
    read_text $output
}

test char-liberty-cells {every cell is written with its arcs} -body {
    set text [fake_library]
    list [regexp -all {\n    cell \("} $text] [regexp -all {timing \(\)} $text] \
        [regexp -all {combinational_rise} $text] [regexp -all {combinational_fall} $text] \
        [regexp -all {"rising_edge"} $text] [regexp -all {"falling_edge"} $text] \
        [regexp -all {dont_use : true;} $text] [regexp -all {timing_type : "combinational";} $text]
} -result {5 37 9 0 2 3 5 5}

test char-liberty-clock-cell {the precharge clock cell passes CLK to both outputs, both edges, as plain arcs} -body {
    set body [char::cell_body [fake_library] kolm__domino_pclk_1]
    lmap output {CLKD PCLK} {
        set group [char::group_text $body "pin (\"$output\")" "\n        pin ("]
        list $output [regexp {function : "CLK";} $group] [regexp -all {cell_rise|cell_fall} $group] \
            [regexp {positive_unate} $group] [regexp {_edge} $group]
    }
} -result {{CLKD 1 2 1 0} {PCLK 1 2 1 0}}

test char-clock-cell-ports {the precharge clock cell's ports in the schematic's order and its arcs' outputs} -body {
    list [char::ports kolm__domino_pclk_1] \
        [lmap name {clkd_rise pclk_fall} {dict get [char::arc kolm__domino_pclk_1 $name] output}] \
        [dict get [char::arc kolm__and3_static_1 a_rise] output] [char::constraint_runs kolm__domino_pclk_1]
} -result {{CLK VGND VNB VPB VPWR CLKD PCLK} {CLKD PCLK} X {}}

test char-liberty-clock-edges {a domino CLK gives X edge arcs with the evaluate's rise and the precharge's fall} -body {
    set body [char::cell_body [fake_library] kolm__and3_domino_keeper_1]
    lmap type {rising_edge falling_edge} {
        regexp "related_pin : \"CLK\";\\s*timing_type : \"$type\";\\s*(\\w+) \\(\"kolm_delay\"\\)" $body -> table
        set table
    }
} -result {cell_rise cell_fall}

test char-liberty-constraint-forms {each domino data pin has its two checks against CLK, with the constrained edge} -body {
    set text [fake_library]
    lmap cell {kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1 kolm__and3_domino_footless_1 kolm__and3_static_1} {
        set body [char::cell_body $text $cell]
        lsort -unique [lmap pin {A B C} {
            set start [string first "pin (\"$pin\")" $body]
            set group [string range $body $start [string first "internal_power" $body $start]]
            set forms {}
            foreach {match related type edge} [regexp -all -inline {related_pin : "(\w+)";\s*timing_type : "(\w+)";\s*(\w+)_constraint} $group] {
                lappend forms $related/$type/$edge
            }
            set forms
        }]
    }
} -result {{{CLK/setup_rising/fall CLK/hold_falling/rise}} {{CLK/setup_rising/fall CLK/hold_falling/rise}} {{CLK/setup_falling/fall CLK/hold_rising/rise}} {{}}}

test char-liberty-constraint-table {a constraint table has a row for each input transition} -body {
    set body [char::cell_body [fake_library] kolm__and3_domino_keeper_1]
    regexp {timing_type : "setup_rising";\s*fall_constraint \("kolm_constraint"\) \{\s*index_1\(([^)]*)\);\s*index_2\(([^)]*)\);\s*values\(([^)]*)\);} $body -> first second values
    list $first $second [string map {"\\" "" "\n" "" " " ""} $values]
} -result {{"0.0100000, 0.1224745, 1.5000000"} {"0.0100000, 0.1224745, 1.5000000"} {"-0.1990000,-0.1890000,-0.1790000","-0.1690000,-0.1590000,-0.1490000","-0.1390000,-0.1290000,-0.1190000"}}

test char-liberty-capacitance-both-orders {pin capacitance is the mean of rise and fall, either way round} -body {
    lmap pair {{0.001 0.003} {0.003 0.001}} {
        regexp {pin \("A"\) \{\s*direction : "input";\s*capacitance : ([0-9.]+);} [fake_library {*}$pair] -> value
        set value
    }
} -result {0.0020000 0.0020000}

test char-liberty-pg-pins {each supply and bias pin carries a voltage_name equal to its name} -body {
    set body [char::cell_body [fake_library] kolm__and3_domino_keeper_1]
    lmap {match pin voltage} [regexp -all -inline {pg_pin \("(\w+)"\) \{[^\}]*?voltage_name : "(\w+)";} $body] {
        list $pin $voltage
    }
} -result {{VGND VGND} {VNB VNB} {VPB VPB} {VPWR VPWR}}

# A rise of 0.1 ns and a fall of 0.3 ns on a grid of one point
test char-liberty-combinational-tables {a combinational arc's rise tables hold the rising arc and its fall tables the falling one} -body {
    with_grid {0.05} {0.005} {
        set text [char::output_arcs A {{0.1 0.04 0.01}} {{0.3 0.06 0.02}}]
    }
    set found [regexp -all -inline {(\w+) \("kolm_\w+"\) \{\s*index_1\([^)]*\);\s*index_2\([^)]*\);\s*values\("([0-9.]+)"\)} $text]
    concat [regexp -inline {timing_type : "\w+";} $text] [lmap {match table value} $found {list $table $value}]
} -result {{timing_type : "combinational";} {cell_rise 0.1000000} {rise_transition 0.0400000} {cell_fall 0.3000000} {fall_transition 0.0600000} {rise_power 0.0100000} {fall_power 0.0200000}}

test char-liberty-missing-result {a run without its result is an error} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    file delete [file join $folder tt kolm__and3_static_1 b_fall result.tcl]
    char::write_liberty tt $folder [file join $folder out.lib]
} -returnCodes error -match glob -result {no result *b_fall/result.tcl}

test char-liberty-garbled-result {a garbled result is an error} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    set channel [open [file join $folder tt kolm__and3_static_1 leakage result.tcl] w]
    puts $channel "tt kolm__and3_static_1 \{"
    close $channel
    char::write_liberty tt $folder [file join $folder out.lib]
} -returnCodes error -match glob -result {*leakage/result.tcl is garbled}

test char-liberty-wrong-result {a result of another run is an error} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    file copy -force [file join $folder tt kolm__and3_static_1 a_rise result.tcl] \
        [file join $folder tt kolm__and3_static_1 b_rise result.tcl]
    char::write_liberty tt $folder [file join $folder out.lib]
} -returnCodes error -match glob -result {*b_rise/result.tcl holds tt kolm__and3_static_1 a_rise}

test char-liberty-clock-pin {CLK is the only pin marked as a clock} -body {
    set text [fake_library]
    lmap cell [dict keys $char::cells] {
        set found [regexp -all -inline {pin \("(\w+)"\) \{[^\}]*?clock : "true";} [char::cell_body $text $cell]]
        lmap {match pin} $found {set pin}
    }
} -result {CLK CLK CLK {} {}}

test char-liberty-no-size {a LEF without SIZE is an error that names it} -body {
    set root [make_scratch char_root]
    file mkdir [file join $root lef]
    file copy [file join $char_cases no_size.lef] [file join $root lef kolm__and3_static_1.lef]
    with_root $root {
        char::cell_size kolm__and3_static_1
    }
} -returnCodes error -result {lef/kolm__and3_static_1.lef has no SIZE}

# Verilog
test char-verilog-insert-and-replace {the specify block goes in once and is replaced after} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    set first [file join $folder first.v]
    char::write_verilog $folder kolm__and3_static_1 $first
    set saved $char::project_root
    set root [make_scratch char_root]
    file mkdir [file join $root cells kolm__and3_static_1]
    file copy $first [file join $root cells kolm__and3_static_1 kolm__and3_static_1.v]
    with_root $root {
        char::write_verilog $folder kolm__and3_static_1 [file join $folder second.v]
    }
    set text [read_text [file join $folder second.v]]
    list [regexp -all {\n    specify\n} $text] [regexp -all {\(A => X\) = \(0\.2700, 0\.2700\);} $text] \
        [string equal $text [read_text $first]]
} -result {1 1 1}

test char-verilog-checks {a domino model checks each data pin against the CLK edges of its Liberty checks} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    lmap cell {kolm__and3_domino_keeper_1 kolm__and3_domino_footless_1} {
        char::write_verilog $folder $cell [file join $folder $cell.v]
        regexp -all -inline -line {^\s*\$(?:setup|hold)\(.*B.*$} [read_text [file join $folder $cell.v]]
    }
} -result {{{        $setup(negedge B, posedge CLK, -0.1590);} {        $hold(negedge CLK, posedge B, -0.1590);}} {{        $setup(negedge B, negedge CLK, -0.1590);} {        $hold(posedge CLK, posedge B, -0.1590);}}}

test char-verilog-no-endmodule {a model without endmodule is an error} -body {
    set folder [make_scratch char_results]
    fake_results $folder tt
    set root [make_scratch char_root]
    file mkdir [file join $root cells kolm__and3_static_1]
    file copy [file join $char_cases no_endmodule.v] [file join $root cells kolm__and3_static_1 kolm__and3_static_1.v]
    with_root $root {
        char::write_verilog $folder kolm__and3_static_1 [file join $folder out.v]
    }
} -returnCodes error -match glob -result {*has no endmodule}

# step check: 1 ps or 1 % for times, whichever is larger, and 1 % for energy
proc step_pair {delay_a delay_b {energy_a 0.01} {energy_b 0.01}} {
    step_check::compare [list [list $delay_a 0.05 $energy_a]] [list [list $delay_b 0.05 $energy_b]]
}

foreach {name a b misses} {
    time-past-ps     0.05101 0.05 1
    time-within-ps   0.05099 0.05 0
    time-either-way  0.04899 0.05 1
    time-within-pct  0.2019  0.2  0
    time-past-pct    0.20201 0.2  1
} {
    test char-step-$name "delay $a ns against $b ns" -body {
        llength [dict get [step_pair $a $b] misses]
    } -result $misses
}

foreach {name a b misses} {
    energy-past    0.010102 0.01 1
    energy-within  0.010099 0.01 0
    energy-below   0.009898 0.01 1
} {
    test char-step-$name "energy $a pJ against $b pJ" -body {
        llength [dict get [step_pair 0.05 0.05 $a $b] misses]
    } -result $misses
}

test char-step-worst-both-orders {the largest difference is kept whichever point comes first} -body {
    lmap order {{0.0503 0.0501} {0.0501 0.0503}} {
        set table [lmap delay $order {list $delay 0.05 0.01}]
        set rerun [lmap delay $order {list 0.05 0.05 0.01}]
        format %.2f [dict get [step_check::compare $table $rerun] worst delay_ps]
    }
} -result {0.30 0.30}

test char-step-length {grids of different sizes are an error} -body {
    step_check::compare {{0.1 0.1 0.1}} {}
} -returnCodes error -result {1 points against 0}

test char-step-zero-energy {a rerun energy of zero is an error} -body {
    step_pair 0.05 0.05 0.01 0
} -returnCodes error -result {point 1: the rerun's energy is zero}

# The two results differ by 1.5 ps in delay at point 1 and by 0.0002 pJ in
# energy, which is 2 % of the rerun's 0.01 pJ but 1.96 % of 0.0102 pJ.
test char-step-command-both-orders {the command reads the table first and the rerun second} -body {
    lmap order {{step_table.tcl step_rerun.tcl} {step_rerun.tcl step_table.tcl}} {
        lassign [char_command step_check {*}[lmap name $order {file join $char_cases $name}]] status output
        list $status {*}[regexp -all -inline -line {^largest_\w+\s+= \S+$} $output]
    }
} -result {{1 {largest_delay_ps   = 1.5} {largest_transition_ps = 0.5} {largest_energy_pct = 2}} {1 {largest_delay_ps   = 1.5} {largest_transition_ps = 0.5} {largest_energy_pct = 1.96}}}

# clock capacitance: 0.5 x 0.2 um nfet and 1 x 0.15 um pfet on CLK
set hand_clock [expr {0.5 * 0.2 * 8.325 + 2 * 0.5 * 0.2463 + 1 * 0.15 * 8.163 + 2 * 1 * 0.0713}]

test char-clock-gates {oxide and overlaps of the devices gated by CLK} -body {
    set netlist [charge_division::read_netlist [file join $char_cases clock.spice]]
    expr {abs([clock_capacitance::gate_ff $netlist CLK] - $hand_clock) < 1e-9}
} -result 1

test char-clock-no-gates {a netlist with nothing on CLK is an error} -body {
    clock_capacitance::gate_ff [charge_division::read_netlist [file join $char_cases no_clock.spice]] CLK
} -returnCodes error -result {no device has its gate on CLK}

test char-clock-liberty {the CLK capacitance of the named cell} -body {
    char::pin_value [read_text [file join $char_cases clock.lib]] gates CLK capacitance
} -result 0.0021

test char-clock-liberty-missing-cell {a cell the Liberty does not hold is an error} -body {
    char::pin_value [read_text [file join $char_cases clock.lib]] nosuch CLK capacitance
} -returnCodes error -result {the Liberty has no cell nosuch}

test char-clock-liberty-missing-pin {a pin the cell does not have is an error} -body {
    char::pin_value [read_text [file join $char_cases clock.lib]] gates B capacitance
} -returnCodes error -result {cell gates has no capacitance for pin B}

foreach {liberty pass} [list \
        [expr {$hand_clock * 1.49}] 1 [expr {$hand_clock * 1.51}] 0 \
        [expr {$hand_clock / 1.49}] 1 [expr {$hand_clock / 1.51}] 0] {
    test char-clock-limit-[format %.3f $liberty] "a CLK capacitance of [format %.3f $liberty] fF" -body {
        dict get [figures::ratio_within $liberty $hand_clock $clock_capacitance::ratio_limit] pass
    } -result $pass
}

# clock.lib gives CLK 2.1 fF and clock_high.lib 3 fF, below and above the
# 2.446 fF of the gates
test char-clock-command {the command prints both capacitances in fF and the Liberty's over the gates} -body {
    lmap liberty {clock.lib clock_high.lib} {
        lassign [char_command clock_capacitance [file join $char_cases clock.spice] [file join $char_cases $liberty] gates] \
            status output
        list $status {*}[regexp -all -inline -line {^\w+\s+= \S+$} $output]
    }
} -result {{0 {hand_gate_ff       = 2.446} {liberty_clk_ff     = 2.1} {ratio              = 0.8586}} {0 {hand_gate_ff       = 2.446} {liberty_clk_ff     = 3} {ratio              = 1.227}}}

test char-clock-command-usage {a command without its cell is a usage error} -body {
    char_command clock_capacitance [file join $char_cases clock.spice] [file join $char_cases clock.lib]
} -result {2 {usage: tclsh clock_capacitance.tcl NETLIST LIBERTY CELL
child process exited abnormally}}

# the second simulation of the constraints
test char-constraint-check-values {the middle point of A's setup and hold tables} -body {
    lmap value [dict values [constraint_check::values [fake_library] kolm__and3_domino_footless_1]] {format %.4f $value}
} -result {-0.1590 -0.1590}

test char-constraint-check-values-missing {a Liberty without A's hold check is an error} -body {
    set text [string map {hold_rising other_check} [fake_library]]
    constraint_check::values $text kolm__and3_domino_footless_1
} -returnCodes error -result {cell kolm__and3_domino_footless_1 has no hold_rising check on pin A}

test char-constraint-check-values-no-pin {a cell without pin A is an error} -body {
    set text [string map {{pin ("A")} {pin ("D")}} [fake_library]]
    constraint_check::values $text kolm__and3_domino_keeper_1
} -returnCodes error -result {cell kolm__and3_domino_keeper_1 has no pin A}

test char-constraint-check-values-garbled {a constraint value that is no number is an error} -body {
    set text [fake_library]
    regsub {(hold_rising";\s*rise_constraint[^v]*values\(")-0.1990000} $text {\1-0.19x} text
    constraint_check::values $text kolm__and3_domino_footless_1
} -returnCodes error -result {cell kolm__and3_domino_footless_1 gives pin A a hold_rising value of "-0.19x"}

test char-constraint-check-deck {the bench gets the cell and both values in ns} -body {
    set deck [constraint_check::deck kolm__and3_domino_keeper_1 {setup -0.1648 hold -0.1054}]
    list [regexp -line {^\.param setup=-0\.1648n hold=-0\.1054n past=0$} $deck] \
        [regexp -all {kolm__and3_domino_keeper_1} $deck] [regexp {\$(CELL|SETUP|HOLD)} $deck]
} -result {1 3 0}

test char-constraint-check-read {a log with both runs gives X at the value and past it} -body {
    constraint_check::read_checks "check 0 0.173 0.171\ncheck 5e-12 0.45 0.256 3.2e-09"
} -result {0 {setup 0.173 hold 0.171} 5 {setup 0.45 hold 0.256}}

test char-constraint-check-read-missing {a log without the run past the values is an error} -body {
    constraint_check::read_checks "check 0 0.173 0.171"
} -returnCodes error -result {no check line at 5 ps past the values}

test char-constraint-check-read-short {a check line without the hold figure is an error} -body {
    constraint_check::read_checks "check 0 0.173\ncheck 5e-12 0.45 0.256"
} -returnCodes error -result {unparsed line: check 0 0.173}

test char-constraint-check-read-garbled {a figure that is no number is an error} -body {
    constraint_check::read_checks "check 0 0.173 0.17q\ncheck 5e-12 0.45 0.256"
} -returnCodes error -result {hold X at 0 ps past: "0.17q" is not a number}

test char-constraint-check-read-failed {a failed measure stops the check} -body {
    constraint_check::read_checks "meas tran setup_x failed!\ncheck 0 0.173 0.171\ncheck 5e-12 0.45 0.256"
} -returnCodes error -result {ngspice: meas tran setup_x failed!}

test char-constraint-check-limits {X just under 10 % at the value and just over it past the value holds} -body {
    constraint_check::problems {0 {setup 0.1799 hold 0.1799} 5 {setup 0.1801 hold 0.1801}} 1.8
} -result {}

test char-constraint-check-works-past {X still right past the value means a padded value} -body {
    constraint_check::problems {0 {setup 0.17 hold 0.17} 5 {setup 0.5 hold 0.1799}} 1.8
} -result {{hold: X is at 0.180 V 5 ps past the value, so the value is padded}}

test char-constraint-check-fails-at-value {X just over 10 % at the value fails} -body {
    constraint_check::problems {0 {setup 0.1801 hold 0.17} 5 {setup 0.5 hold 0.5}} 1.8
} -result {{setup: X is at 0.180 V at the value, where 0.180 V is the most}}

test char-constraint-check-missing-liberty {a missing Liberty fails the command} -body {
    char_command constraint_check tt [file join [make_scratch char] nosuch.lib] [make_scratch char]
} -match glob -result {1 {constraint_check: *nosuch.lib*}}

test char-constraint-check-usage {a command without its folder is a usage error} -body {
    char_command constraint_check tt lib/kolm__tt_025C_1v80.lib
} -match glob -result {2 {usage: tclsh constraint_check.tcl CORNER LIBERTY FOLDER*}}

remove_scratch
cleanupTests
