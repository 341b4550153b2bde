# OpenSTA on the domino cells' timing checks, in a chain of the footless tree's shape

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set sta_cases [file join $cases_dir sta]
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set kit_liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kolm_liberty [file join $project_root lib kolm__tt_025C_1v80.lib]
set liberty_text [read_text $kolm_liberty]
set period 5.0

# Forms under test
# Each launch is the pin, edge and time where the data path must start, and
# edge is the time of the clk edge that the check must pair with. Both are
# clk's own times. The pclk output named after a launch, and clock_output
# for clock_pin, add their delay from CLK as read from the Liberty.
set forms {
    keeper_setup {
        delay max transition fall pin keeper0/A clock_pin keeper0/CLK clock_output CLKD
        cell kolm__and3_domino_keeper_1 type setup_rising table fall_constraint
        launch {flop0/CLK_N v 2.5 {}} edge 5.0
    }
    keeper_hold {
        delay min transition rise pin keeper0/A clock_pin keeper0/CLK clock_output CLKD
        cell kolm__and3_domino_keeper_1 type hold_falling table rise_constraint
        launch {flop0/CLK_N v 2.5 {}} edge 2.5
    }
    footless_hold {
        delay min transition rise pin footless/A clock_pin footless/CLK clock_output PCLK
        cell kolm__and3_domino_footless_1 type hold_rising table rise_constraint
        launch {keeper0/CLK ^ 0.0 CLKD} edge 0.0
    }
    footless_setup {
        delay max transition fall pin footless/A clock_pin footless/CLK clock_output PCLK
        cell kolm__and3_domino_footless_1 type setup_falling table fall_constraint
        launch {keeper0/CLK v 2.5 CLKD} edge 2.5
    }
}

# Running OpenSTA
# Settings are extra NAME=VALUE words for env, which override the defaults.
proc run_sta {checks {latencies {}} {settings {}}} {
    global sta_cases kit_liberty kolm_liberty project_root
    set command [list env KOLM_KIT_LIBERTY=$kit_liberty KOLM_LIBERTY=$kolm_liberty \
        KOLM_EXCEPTIONS=[file join $project_root flow kolm.sdc] \
        KOLM_CHECKS=$checks KOLM_LATENCIES=$latencies {*}$settings \
        timeout 120 sta -no_init -exit [file join $sta_cases chain.tcl]]
    if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
        error "sta failed: $output"
    }
    return $output
}

proc check_list {names} {
    global forms
    set checks {}
    foreach name $names {
        set form [dict get $forms $name]
        lappend checks $name [dict get $form delay] [dict get $form transition] [dict get $form pin]
    }
    return $checks
}

# The text after each "==== " marker, by its title
proc sections {output} {
    set found {}
    foreach part [lrange [split [string map [list "==== " \x01] $output] \x01] 1 end] {
        set title [string trim [lindex [split $part \n] 0]]
        dict set found $title [join [lrange [split $part \n] 1 end] \n]
    }
    return $found
}

# Reading a check
# Each pin line of the data path and of the capture path gives a dict of
# edge, time and, where the report has them, slew and cap.
proc parse_check {text} {
    if {![regexp -line {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $text -> slack]} {
        error "no slack in the report:\n$text"
    }
    if {![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $text -> arrival]} {
        error "no data arrival time in the report:\n$text"
    }
    set result [dict create slack $slack arrival $arrival data {} capture {}]
    set path data
    foreach line [split $text \n] {
        if {[string match "*data arrival time*" $line]} {
            set path capture
        } elseif {[string match "*data required time*" $line]} {
            break
        } elseif {[regexp {^\s*((?:-?[0-9.]+\s+)+)([v^])\s+(\S+)\s+\(} $line -> numbers edge pin]} {
            set numbers [regexp -all -inline {\S+} $numbers]
            set point [dict create edge $edge time [lindex $numbers end]]
            if {[llength $numbers] >= 3} {
                dict set point slew [lindex $numbers end-2]
            }
            if {[llength $numbers] == 4} {
                dict set point cap [lindex $numbers 0]
            }
            dict set result $path $pin $point
        }
    }
    return $result
}

proc path_point {check path pin field} {
    if {![dict exists $check $path $pin $field]} {
        error "the $path path has no $field at $pin"
    }
    dict get $check $path $pin $field
}

# Liberty tables
proc liberty_table {cell pin type table} {
    global liberty_text
    set start [string first "cell (\"$cell\")" $liberty_text]
    if {$start < 0} {
        error "the Liberty has no cell $cell"
    }
    set cell_end [string first "\n    cell (" $liberty_text $start]
    if {$cell_end < 0} {
        set cell_end [string length $liberty_text]
    }
    set pin_start [string first "pin (\"$pin\")" $liberty_text $start]
    if {$pin_start < 0 || $pin_start > $cell_end} {
        error "the Liberty has no pin $cell/$pin"
    }
    set pin_end [string first "\n        pin (" $liberty_text $pin_start]
    if {$pin_end < 0 || $pin_end > $cell_end} {
        set pin_end $cell_end
    }
    set group [string range $liberty_text $pin_start $pin_end]

    set pattern [string map [list TABLE $table] {TABLE \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\(([^;]+)\);}]
    foreach part [split [string map [list "timing () \{" \x01] $group] \x01] {
        if {[string first "timing_type : \"$type\";" $part] >= 0
                && [regexp $pattern $part -> first second rows]} {
            set grid [lmap row [regexp -all -inline {"[^"]+"} $rows] {split [string map {{"} "" " " ""} $row] ,}]
            return [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $grid]
        }
    }
    error "$cell/$pin has no $table in a $type group"
}

proc bracket {index value} {
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$value < [lindex $index $i+1]} {
            break
        }
    }
    return $i
}

# Bilinear, and linear past the table's edge, as OpenSTA does
proc table_value {table x y} {
    lassign $table first second grid
    set i [bracket $first $x]
    set j [bracket $second $y]
    set fx [expr {($x - [lindex $first $i]) / ([lindex $first $i+1] - [lindex $first $i])}]
    set fy [expr {($y - [lindex $second $j]) / ([lindex $second $j+1] - [lindex $second $j])}]
    expr {[lindex $grid $i $j] * (1 - $fx) * (1 - $fy) + [lindex $grid $i+1 $j] * $fx * (1 - $fy)
        + [lindex $grid $i $j+1] * (1 - $fx) * $fy + [lindex $grid $i+1 $j+1] * $fx * $fy}
}

# Precharge clock cell delays from the Liberty tables
# CLK to CLKD or PCLK, rising or falling with the edge at the sink pin, at
# the CLK slew and output load that OpenSTA reports on the given path.
proc pclk_delay {check path output sink} {
    if {[path_point $check $path $sink edge] eq "^"} {
        set table cell_rise
    } else {
        set table cell_fall
    }
    table_value [liberty_table kolm__domino_pclk_1 $output combinational $table] \
        [path_point $check $path pclk/CLK slew] [path_point $check $path pclk/$output cap]
}

# The slack of the intended pairing, from OpenSTA's arrival, the intended
# edge and our own reading of the constraint table
proc expected_slack {name check} {
    global forms
    set form [dict get $forms $name]
    set pin [dict get $form pin]
    set clock_pin [dict get $form clock_pin]
    set edge [expr {[dict get $form edge]
        + [pclk_delay $check capture [dict get $form clock_output] $clock_pin]}]
    set table [liberty_table [dict get $form cell] [lindex [split $pin /] 1] [dict get $form type] [dict get $form table]]
    set constraint [table_value $table [path_point $check data $pin slew] [path_point $check capture $clock_pin slew]]
    set arrival [dict get $check arrival]
    if {[dict get $form delay] eq "max"} {
        return [expr {$edge - $constraint - $arrival}]
    }
    expr {$arrival - $edge - $constraint}
}

# The launch must be the intended one, and the slack within 1 ps of ours
proc pairing_misses {name check} {
    global forms
    lassign [dict get $forms $name launch] pin edge time output
    set misses {}
    if {$output ne "" && [dict exists $check data $pin]} {
        set time [expr {$time + [pclk_delay $check data $output $pin]}]
    }
    if {![dict exists $check data $pin]} {
        lappend misses "the data path does not start at $pin"
    } elseif {[dict get $check data $pin edge] ne $edge
            || abs([dict get $check data $pin time] - $time) > 0.001} {
        lappend misses [format "launch at %s is %s %s, not %s %.5f" $pin \
            [dict get $check data $pin edge] [dict get $check data $pin time] $edge $time]
    }
    set expected [expected_slack $name $check]
    set slack [dict get $check slack]
    if {abs($slack - $expected) > 0.001} {
        lappend misses [format "slack %.5f, intended pairing %.5f" $slack $expected]
    }
    return $misses
}

# One run of the four forms with the exceptions, shared by the tests
proc nominal {} {
    global nominal_run
    if {![info exists nominal_run]} {
        set names {keeper_setup keeper_hold footless_hold footless_setup}
        set output [run_sta [check_list $names]]
        set found [sections $output]
        set nominal_run [dict create network [dict get $found "clock network"]]
        foreach name $names {
            dict set nominal_run $name [parse_check [dict get $found "check $name"]]
        }
    }
    return $nominal_run
}

# Moves the constrained cell's CLK by a pin latency so that the intended
# pairing's slack becomes the target, and returns OpenSTA's slack.
# A pin latency replaces the propagated delay from clk to the pin instead of
# adding to it, so the latency is the pclk delay from the Liberty plus the
# shift.
proc moved_slack {name target} {
    global forms
    set form [dict get $forms $name]
    set check [dict get [nominal] $name]
    set expected [expected_slack $name $check]
    if {[dict get $form delay] eq "max"} {
        set shift [expr {$target - $expected}]
    } else {
        set shift [expr {$expected - $target}]
    }
    set clock_pin [dict get $form clock_pin]
    set latency [expr {[pclk_delay $check capture [dict get $form clock_output] $clock_pin] + $shift}]
    set output [run_sta [check_list $name] [list $clock_pin $latency]]
    set slack [dict get [parse_check [dict get [sections $output] "check $name"]] slack]
    puts [format "%-15s CLK moved %+.5f ns (pin latency %.5f ns), slack %+.5f ns (aimed at %+.3f)" \
        $name $shift $latency $slack $target]
    return $slack
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# Every pin that a clock reaches, with its net and clocks
proc clock_pins {} {
    set pins {}
    foreach line [split [dict get [nominal] network] \n] {
        if {[lindex $line 0] eq "clock_pin"} {
            dict set pins [lindex $line 1] [dict create net [lindex $line 2] clocks [lrange $line 3 end]]
        }
    }
    return $pins
}

# Same-cycle pairing
foreach name {keeper_setup keeper_hold footless_hold footless_setup} {
    test sta-pairing-$name "$name pairs with its intended clock edge" -body {
        set check [dict get [nominal] $name]
        puts [format "%-15s slack %+.5f ns, intended pairing %+.5f ns" $name \
            [dict get $check slack] [expected_slack $name $check]]
        pairing_misses $name $check
    } -result {}
}

# Clock edge moved both ways
foreach name {keeper_setup keeper_hold footless_hold footless_setup} {
    test sta-moved-late-$name "$name fails by 50 ps once its clock edge is moved the wrong way" -body {
        set slack [moved_slack $name -0.050]
        list [expr {$slack < 0}] [near $slack -0.050 0.003]
    } -result {1 1}

    test sta-moved-early-$name "$name passes by 50 ps once its clock edge is moved the right way" -body {
        set slack [moved_slack $name 0.050]
        list [expr {$slack > 0}] [near $slack 0.050 0.003]
    } -result {1 1}
}

# Without the zero-cycle exception OpenSTA pairs the footless fall with the
# next CLK fall. The result is the number of whole periods between its
# slack and the same-cycle one, and whether the rest is under 1 ps.
test sta-footless-setup-no-exceptions {without flow/kolm.sdc the footless fall pairs a period late} -body {
    set output [run_sta [check_list footless_setup] {} \
        [list KOLM_EXCEPTIONS=[file join $sta_cases no_exceptions.sdc]]]
    set check [parse_check [dict get [sections $output] "check footless_setup"]]
    set slack [dict get $check slack]
    set expected [expected_slack footless_setup $check]
    set periods [expr {round(($slack - $expected) / $period)}]
    puts [format "footless_setup without flow/kolm.sdc: slack %+.5f ns, same cycle %+.5f ns" $slack $expected]
    list $periods [near $slack [expr {$expected + $periods * $period}] 0.001]
} -result {1 1}

# Clock network
test sta-clock-network-clock-pin {the query finds clk on every keeper and footless CLK} -body {
    set pins [clock_pins]
    lmap pin {keeper0/CLK keeper1/CLK keeper2/CLK footless/CLK} {
        if {![dict exists $pins $pin]} {
            return "no clock at $pin"
        }
        dict get $pins $pin clocks
    }
} -result {clk clk clk clk}

test sta-clock-network-outputs {the clock reaches CLKD and PCLK, and no X or Q carries it} -body {
    set outputs {}
    dict for {pin found} [clock_pins] {
        if {[regexp {/(X|Q|CLKD|PCLK)$} $pin]} {
            lappend outputs $pin [dict get $found clocks]
        }
    }
    lsort -stride 2 $outputs
} -result {pclk/CLKD clk pclk/PCLK clk}

test sta-clock-network-nets {the clock nets are clk and the pclk cell's outputs} -body {
    lsort -unique [lmap {pin found} [clock_pins] {dict get $found net}]
} -result {clk clk1 clk2}

# Precharge clock edges
foreach {name cell output edge} {
    footless_hold footless PCLK rise
    footless_setup footless PCLK fall
    keeper_setup keeper CLKD rise
    keeper_hold keeper CLKD fall
} {
    test sta-pclk-$cell-$edge "the $cell CLK $edge comes one CLK to $output delay after clk" -body {
        set check [dict get [nominal] $name]
        set clock_pin [dict get $forms $name clock_pin]
        set delay [expr {[path_point $check capture $clock_pin time] - [dict get $forms $name edge]}]
        set hand [pclk_delay $check capture $output $clock_pin]
        puts [format "%s CLK %s: %.5f ns after clk in OpenSTA, %.5f ns from the Liberty tables" \
            $cell $edge $delay $hand]
        near $delay $hand 0.003
    } -result 1
}

# Broken runs
test sta-missing-liberty {a missing Liberty stops the run} -body {
    run_sta [check_list keeper_setup] {} [list KOLM_LIBERTY=[file join $sta_cases nosuch.lib]]
} -returnCodes error -match glob -result {sta failed: *cannot read file *nosuch.lib*}

test sta-missing-cell {a cell missing from the Liberty stops the run instead of becoming a black box} -body {
    run_sta [check_list keeper_setup] {} [list KOLM_LIBERTY=$kit_liberty]
} -returnCodes error -match glob -result {sta failed: *module kolm__* not found*}

test sta-no-slack {a check on a pin with no constraint is an error, not a zero slack} -body {
    set output [run_sta {unconstrained max rise footless/X}]
    parse_check [dict get [sections $output] "check unconstrained"]
} -returnCodes error -match glob -result {no slack in the report:*No paths found.*}

cleanupTests
