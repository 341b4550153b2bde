# scripts/bench: the charge division and the deck runner

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts bench charge_division.tcl]
source [file join $project_root scripts bench run_deck.tcl]
source [file join $project_root scripts bench contention_check.tcl]

set bench_cases [file join $cases_dir bench]
set levels {A 1 B 0}

proc stack_netlist {{name stack.spice}} {
    global bench_cases
    return [charge_division::read_netlist [file join $bench_cases $name]]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# Node capacitances of tests/cases/bench/stack.spice, written out term by term from the
# nfet_01v8 figures: oxide 8.325, overlap 0.2463, area 1.35, perimeter 0.0367
# and gate edge 0.2382. X0 (A = 1) conducts and X1 (B = 0) does not.
set hand_dyn [expr {1.0 + 0.1 + (1.35 * 0.1 + 0.0367 * 1 + 0.2382 * 1) + 0.2463 + 8.325 * 0.15 / 2}]
set hand_n1 [expr {0.1 + (1.35 * 0.2 + 0.0367 * 2 + 0.2382 * 1) + 0.2463 + 8.325 * 0.15 / 2
    + (1.35 * 0.1 + 0.0367 * 1 + 0.2382 * 0.5) + 0.2463 * 0.5}]
set hand_n2 [expr {0.2 + (1.35 * 0.1 + 0.0367 * 1 + 0.2382 * 0.5) + 0.2463 * 0.5}]

# node capacitance
test bench-dyn {dyn holds its capacitors, junction, overlap and half of a conducting channel} -body {
    near [charge_division::node_capacitance [stack_netlist] dyn $levels] $hand_dyn
} -result 1

test bench-n1 {n1 takes the other half of X0's channel and none of X1's} -body {
    near [charge_division::node_capacitance [stack_netlist] n1 $levels] $hand_n1
} -result 1

test bench-n2 {n2 holds its capacitor and X1's source} -body {
    near [charge_division::node_capacitance [stack_netlist] n2 $levels] $hand_n2
} -result 1

test bench-channel-on {with B = 1, X1's channel is shared between n1 and n2} -body {
    set netlist [stack_netlist]
    set off [charge_division::node_capacitance $netlist n2 {A 1 B 0}]
    set on [charge_division::node_capacitance $netlist n2 {A 1 B 1}]
    near [expr {$on - $off}] [expr {8.325 * 0.5 * 0.15 / 2}]
} -result 1

test bench-continued {continuation lines and suffixed values read the same} -body {
    list [near [charge_division::node_capacitance [stack_netlist continued.spice] dyn $levels] $hand_dyn] \
        [near [charge_division::node_capacitance [stack_netlist continued.spice] n2 $levels] $hand_n2]
} -result {1 1}

test bench-drop {the drop is dyn's share of the charge it gives n1 and n2} -body {
    set start {dyn_before 1.8 n1_at_a 0.0 n2_at_a 0.0}
    set drop [dict get [charge_division::predicted_drop [stack_netlist] $levels $start] drop_v]
    near $drop [expr {1.8 * ($hand_n1 + $hand_n2) / ($hand_dyn + $hand_n1 + $hand_n2)}]
} -result 1

test bench-drop-below-ground {inner nodes below ground take more charge} -body {
    set netlist [stack_netlist]
    set ground [charge_division::predicted_drop $netlist $levels {dyn_before 1.8 n1_at_a 0.0 n2_at_a 0.0}]
    set below [charge_division::predicted_drop $netlist $levels {dyn_before 1.8 n1_at_a -0.3 n2_at_a -0.3}]
    expr {[dict get $below drop_v] > [dict get $ground drop_v]}
} -result 1

test bench-comment-between {a comment line between a statement and its continuation} -body {
    set device [lindex [dict get [stack_netlist comment_between.spice] transistors] 0]
    list [dict get $device name] [dict get $device as] [dict get $device w]
} -result {X0 0.2 1.0}

# damaged netlists
test bench-netlist-leading-continuation {a continuation line before any statement} -body {
    stack_netlist leading_continuation.spice
} -returnCodes error -match glob -result "*line 1: a continuation line with no statement before it"

test bench-netlist-missing {a missing netlist} -body {
    charge_division::read_netlist [file join $bench_cases nosuch.spice]
} -returnCodes error -match glob -result "no netlist *"

test bench-netlist-empty {an empty netlist} -body {
    stack_netlist empty.spice
} -returnCodes error -match glob -result "*no whole subcircuit"

test bench-netlist-no-ends {a netlist cut off before .ends} -body {
    stack_netlist no_ends.spice
} -returnCodes error -match glob -result "*no whole subcircuit"

test bench-netlist-no-length {a device without l} -body {
    stack_netlist no_length.spice
} -returnCodes error -match glob -result "*has no l"

test bench-netlist-bad-number {a capacitor value that is no number} -body {
    stack_netlist bad_number.spice
} -returnCodes error -match glob -result "*not a number*"

test bench-netlist-other-model {a device model without capacitance figures} -body {
    stack_netlist other_model.spice
} -returnCodes error -match glob -result "*no capacitance figures for model sky130_fd_pr__nfet_01v8_lvt"

test bench-netlist-resistor {a line that is neither device nor capacitor} -body {
    stack_netlist resistor.spice
} -returnCodes error -match glob -result "*unparsed line: R1 n2 VGND 10"

test bench-netlist-no-node {a netlist without n2} -body {
    charge_division::predicted_drop [stack_netlist no_n2.spice] $levels {dyn_before 1.8 n1_at_a 0 n2_at_a 0}
} -returnCodes error -result "node n2 is not in the netlist"

# bench output
test bench-figures {the four figures are read from an ngspice log} -body {
    charge_division::read_figures [file join $bench_cases bench.out]
} -result {dyn_before 1.8 n1_at_a 0.0 n2_at_a 0.0 dyn_first_drop_v 0.9}

test bench-figures-missing {a log without the drop} -body {
    charge_division::read_figures [file join $bench_cases no_drop.out]
} -returnCodes error -match glob -result "*has no figure dyn_first_drop_v"

test bench-figures-empty {an empty value, as a failed measure prints} -body {
    charge_division::read_figures [file join $bench_cases empty_value.out]
} -returnCodes error -match glob -result "*dyn_before as \"\", not a number"

test bench-figures-nan {a value that is not a number} -body {
    charge_division::read_figures [file join $bench_cases not_a_number.out]
} -returnCodes error -match glob -result "*n2_at_a as \"nan\", not a number"

test bench-figures-twice {a figure given twice} -body {
    charge_division::read_figures [file join $bench_cases twice.out]
} -returnCodes error -match glob -result "*gives dyn_before twice"

test bench-figures-no-log {a missing log} -body {
    charge_division::read_figures [file join $bench_cases nosuch.out]
} -returnCodes error -match glob -result "no bench output *"

test bench-spice-suffixes {each SPICE scale suffix, in either case, and a bare number} -body {
    lmap text {2t 2g 2meg 2MEG 2k 2m 2M 2u 2n 2p 2f 2a 2 .5e-3u} {
        format %.6g [figures::spice_number $text]
    }
} -result {2e+12 2e+09 2e+06 2e+06 2000 0.002 0.002 2e-06 2e-09 2e-12 2e-15 2e-18 2 5e-10}

# limits of the comparison
test bench-judge-high-inside {1.49 times the calculation passes} -body {
    dict get [charge_division::judge 1.49 1.0] pass
} -result 1

test bench-judge-high-past {1.51 times the calculation fails} -body {
    dict get [charge_division::judge 1.51 1.0] pass
} -result 0

test bench-judge-low-inside {1/1.49 of the calculation passes} -body {
    dict get [charge_division::judge [expr {1.0 / 1.49}] 1.0] pass
} -result 1

test bench-judge-low-past {1/1.51 of the calculation fails} -body {
    dict get [charge_division::judge [expr {1.0 / 1.51}] 1.0] pass
} -result 0

test bench-judge-rise {a rise of dyn in place of a drop fails} -body {
    dict get [charge_division::judge -0.5 0.5] pass
} -result 0

test bench-judge-nothing {no calculated drop is an error, not a pass} -body {
    charge_division::judge 0.5 0.0
} -returnCodes error -match glob -result "*nothing to compare"

# the command
proc bench_command {name args} {
    global project_root bench_cases
    set script [file join $project_root scripts bench $name.tcl]
    set inputs [lmap input $args {file join $bench_cases $input}]
    set status [catch {exec tclsh $script {*}$inputs 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc charge_division_command {netlist log} {
    bench_command charge_division $netlist $log
}

test bench-command-pass {the command passes a drop near the calculation} -body {
    lindex [charge_division_command stack.spice bench.out] 0
} -result 0

test bench-command-double {the command fails a drop twice too large} -body {
    charge_division_command stack.spice double_drop.out
} -match glob -result {1 *more than 1.5 times off*}

test bench-command-garbled {the command fails on a garbled netlist} -body {
    charge_division_command bad_number.spice bench.out
} -match glob -result {1 *not a number*}

test bench-command-missing {the command fails on a missing netlist} -body {
    charge_division_command nosuch.spice bench.out
} -match glob -result {1 *no netlist*}

# contention charge against current times overlap: 100 uA over 100 ps is 10 fC
test bench-contention-expected {current times overlap} -body {
    contention_check::expected_fc 100 -100
} -result 10.0

foreach {charge pass} {15.1 0 14.9 1 6.7 1 6.6 0} {
    test bench-contention-limit-$charge "a charge of $charge fC against 10 fC" -body {
        dict get [figures::ratio_within $charge [contention_check::expected_fc 100 -100] \
            $contention_check::ratio_limit] pass
    } -result $pass
}

test bench-contention-no-overlap {a clock that rose first leaves no charge to expect} -body {
    list [contention_check::expected_fc 100 25] [contention_check::expected_fc 100 0]
} -result {0.0 0.0}

test bench-contention-zero {no overlap passes only a zero charge} -body {
    list [dict get [contention_check::verdict 0 0.0] pass] [dict get [contention_check::verdict 0.01 0.0] pass]
} -result {1 0}

test bench-contention-no-current {a zero inputs-high current is an error} -body {
    contention_check::expected_fc 0 -100
} -returnCodes error -match glob -result {*nothing to compare}

test bench-contention-command {the command passes every case within the limit} -body {
    bench_command contention_check contention.csv
} -match glob -result {0 *level2_lightest*-100.0*12*10*1.200*level2_heaviest*25.0*0*0*-*agrees*}

test bench-contention-command-charge-without-overlap {the command fails on a charge where the clock leads} -body {
    bench_command contention_check contention_charge_without_overlap.csv
} -match glob -result {1 *not zero without an overlap, in level2_heaviest*}

test bench-contention-command-garbled {the command fails on a garbled charge} -body {
    bench_command contention_check contention_garbled.csv
} -match glob -result {1 *not a number*}

test bench-contention-command-missing-figure {the command fails on figures without a charge} -body {
    bench_command contention_check contention_no_charge.csv
} -match glob -result {1 *no value of footless_chain_level3_heaviest_contention at tt*}

test bench-contention-command-missing-values {the command fails on a missing values file} -body {
    bench_command contention_check nosuch.csv
} -match glob -result {1 *no values*}

test bench-contention-command-usage {a command with no values file or with two is a usage error} -body {
    lmap inputs {{} {contention.csv contention.csv}} {
        bench_command contention_check {*}$inputs
    }
} -result {{2 {usage: tclsh contention_check.tcl VALUES_CSV
child process exited abnormally}} {2 {usage: tclsh contention_check.tcl VALUES_CSV
child process exited abnormally}}}

# deck runner, each case one ngspice run
test bench-run-corners {a deck runs at tt and ss with each corner's vdd} -body {
    set folder [make_scratch run_deck]
    lmap corner {tt ss} {
        run_deck::write $corner [file join $bench_cases divider.spice] [file join $bench_cases divider.sp] $folder/$corner
        set log [read_text [run_deck::run $folder/$corner]]
        regexp -line {^half_v = (\S+)} $log -> half
        format %.3f $half
    }
} -result {0.900 0.800}

test bench-run-failed-measure {a measure that fails is an error} -body {
    set folder [make_scratch run_deck]
    run_deck::write tt [file join $bench_cases divider.spice] [file join $bench_cases failed_measure.sp] $folder
    run_deck::run $folder
} -returnCodes error -match glob -result "ngspice reported an error*"

test bench-run-unknown-cell {an instance of a missing cell is an error} -body {
    set folder [make_scratch run_deck]
    run_deck::write tt [file join $bench_cases divider.spice] [file join $bench_cases unknown_cell.sp] $folder
    run_deck::run $folder
} -returnCodes error -match glob -result "*ngspice*"

test bench-run-root {$ROOT in a deck is the project root} -body {
    set folder [make_scratch run_deck]
    run_deck::write tt [file join $bench_cases divider.spice] [file join $bench_cases included.sp] $folder $project_root
    set log [read_text [run_deck::run $folder]]
    regexp -line {^half_v = (\S+)} $log -> half
    format %.3f $half
} -result 0.900

test bench-run-missing-include {an include that is not there is an error} -body {
    set folder [make_scratch run_deck]
    run_deck::write tt [file join $bench_cases divider.spice] [file join $bench_cases missing_include.sp] $folder $project_root
    run_deck::run $folder
} -returnCodes error -match glob -result "ngspice *"

# The stand-in leaves a log with no error line, so only its exit status
# tells that the run failed.
test bench-run-exit-status {ngspice exiting non-zero is an error} -setup {
    set bin [make_scratch fake_ngspice]
    file copy [file join $bench_cases ngspice_exit_3.sh] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) $bin:$saved_path
} -body {
    set folder [make_scratch run_deck]
    run_deck::write tt [file join $bench_cases divider.spice] [file join $bench_cases divider.sp] $folder
    run_deck::run $folder
} -cleanup {
    set ::env(PATH) $saved_path
} -returnCodes error -match glob -result "ngspice failed in *"

test bench-run-unknown-corner {an unknown corner} -body {
    run_deck::write ff [file join $bench_cases divider.spice] [file join $bench_cases divider.sp] [make_scratch run_deck]
} -returnCodes error -result "unknown corner ff"

test bench-run-missing-netlist {a missing netlist} -body {
    run_deck::write tt [file join $bench_cases nosuch.spice] [file join $bench_cases divider.sp] [make_scratch run_deck]
} -returnCodes error -match glob -result "no file *nosuch.spice"

remove_scratch
cleanupTests
