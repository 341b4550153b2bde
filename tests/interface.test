# flow/kolm_interface.tcl, the check after CTS of the latches that capture a
# domino X, and its cross-check against report_checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root flow kolm_interface.tcl]
source [file join $project_root scripts block interface_paths.tcl]

set interface_cases [file join $cases_dir flow interface]
set kit_ss_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
set kolm_ss_lib [file join $project_root lib kolm__ss_100C_1v60.lib]

# A case's OpenSTA text, without its first line, which names the run
proc case_text {name} {
    global interface_cases
    join [lrange [split [read_text [file join $interface_cases $name]] \n] 1 end] \n
}

# One latch entry with the given margin (ns), the other figures fixed
proc entry {gate margin {clock_pin dom/CLK}} {
    dict create gate $gate clock_pin $clock_pin clock clk edge fall \
        gate_latency [expr {0.500 + 0.250 + 0.050 - $margin}] clock_latency 0.500 precharge 0.250 hold -0.050
}

proc judge_result {figures} {
    kolm_interface::judge $figures
}

# judging
test interface-judge-inside {a latch 1 ps inside the bound passes, with its figures on one line} -body {
    judge_result [list [entry late/GATE 0.001]]
} -result {{{latch late/GATE at 0.799 ns, domino dom/CLK at 0.500 ns after clk fall: precharge 0.250 ns, hold -0.050 ns, margin +0.001 ns}} {}}

test interface-judge-past {a latch 1 ps past the bound fails, naming both pins} -body {
    lindex [judge_result [list [entry late/GATE -0.001]]] 1
} -result {{late/GATE closes 0.301 ns after dom/CLK falls, past its precharge delay of 0.250 ns less the latch's hold of -0.050 ns}}

test interface-judge-on-bound {a latch exactly on the bound fails, since it must stay below} -body {
    llength [lindex [judge_result [list [entry late/GATE 0.0]]] 1]
} -result 1

test interface-judge-two-latches {of two latches with unequal margins, the failing one is named in either order} -body {
    set first [entry one/GATE 0.020]
    set second [entry two/GATE -0.020]
    list [lindex [judge_result [list $first $second]] 1] [lindex [judge_result [list $second $first]] 1] \
        [llength [lindex [judge_result [list $second $first]] 0]]
} -result {{{two/GATE closes 0.320 ns after dom/CLK falls, past its precharge delay of 0.250 ns less the latch's hold of -0.050 ns}} {{two/GATE closes 0.320 ns after dom/CLK falls, past its precharge delay of 0.250 ns less the latch's hold of -0.050 ns}} 2}

test interface-judge-worst-domino {a latch behind two domino cells is judged on the lesser margin in either order} -body {
    set near [entry out/GATE 0.010 near/CLK]
    set far [entry out/GATE 0.030 far/CLK]
    lmap order [list [list $near $far] [list $far $near]] {
        lindex [regexp -all -inline {domino \S+|margin \S+} [lindex [judge_result $order] 0 0]]
    }
} -result {{{domino near/CLK} {margin +0.010}} {{domino near/CLK} {margin +0.010}}}

test interface-judge-none {a design with no domino-fed latch passes with one line that says so} -body {
    judge_result {}
} -result {{{no latch captures a domino X}} {}}

test interface-judge-missing-figure {an entry without its hold fails} -body {
    judge_result [list [dict remove [entry late/GATE 0.1] hold]]
} -returnCodes error -match glob -result {a latch entry has no hold: *}

test interface-judge-garbled-figure {a figure that is not a number fails} -body {
    judge_result [list [dict replace [entry late/GATE 0.1] precharge ---]]
} -returnCodes error -result {precharge of late/GATE is not a number: ---}

# OpenSTA's text
test interface-arrivals {report_arrival of the block's keeper latch gate} -body {
    kolm_interface::arrivals [case_text keeper_gate_arrival.txt]
} -result {{clk rise} {0.7789 0.7789 {} {}} {clk fall} {{} {} 3.2900 3.2900}}

test interface-arrivals-garbled {an arrival line in another form fails} -body {
    kolm_interface::arrivals "(clk ^) r 0.7789:0.7789 f ---:---\n(clk v) r ---:--- f 3.2900"
} -returnCodes error -result {cannot read the arrival line: (clk v) r ---:--- f 3.2900}

test interface-arrivals-empty {a pin without a clock arrival fails} -body {
    kolm_interface::arrivals "\n"
} -returnCodes error -result {no clock arrives at the pin}

test interface-dcalc-domino {report_dcalc of the keeper cell's CLK to X gives the precharge and evaluate delays} -body {
    kolm_interface::dcalc [case_text keeper_dcalc.txt]
} -result {{{Reg Clk to Q} {CLK v -> X v} 0.3361} {{Reg Clk to Q} {CLK ^ -> X ^} 0.3605}}

test interface-dcalc-latch {report_dcalc -min of the latch gives its two hold checks} -body {
    kolm_interface::dcalc [case_text latch_dcalc.txt]
} -result {{hold {GATE v -> D ^} -0.4129} {hold {GATE v -> D v} -0.0660}}

test interface-dcalc-none {report_dcalc text without an arc fails} -body {
    kolm_interface::dcalc "Library: kolm__ss_100C_1v60\nCell: kolm__and3_domino_keeper_1\n"
} -returnCodes error -result {no arc in the report_dcalc text}

# latencies and hold from OpenSTA's figures
set source_arrivals {{clk rise} {0.1000 0.2000 {} {}} {clk fall} {{} {} 2.6000 2.7000}}

test interface-latency-early-late {early takes the least arrival and late the greatest, each against the source's own} -body {
    set pin {{clk rise} {0.5000 0.9000 {} {}} {clk fall} {{} {} 3.0000 3.5000}}
    list [kolm_interface::latency $pin $source_arrivals fall early] [kolm_interface::latency $pin $source_arrivals fall late] \
        [kolm_interface::latency $pin $source_arrivals rise early] [kolm_interface::latency $pin $source_arrivals rise late]
} -result {{{clk fall} 0.4000} {{clk fall} 0.8000} {{clk rise} 0.4000} {{clk rise} 0.7000}}

test interface-latency-inverted {a pin that falls when the clock rises takes the rise at the source} -body {
    kolm_interface::latency {{clk rise} {{} {} 0.6000 0.6000}} $source_arrivals fall late
} -result {{clk rise} 0.4000}

test interface-latency-no-source-edge {a pin edge that the source does not see fails} -body {
    kolm_interface::latency {{gclk fall} {{} {} 3.0000 3.0000}} $source_arrivals fall late
} -returnCodes error -result {the clock source sees no gclk fall edge}

test interface-latency-block {the block's keeper CLK pin and its latch gate against clk at ss} -body {
    set clock_source {{clk rise} {0.0000 0.0000 {} {}} {clk fall} {{} {} 2.5000 2.5000}}
    list [kolm_interface::latency [kolm_interface::arrivals [case_text keeper_clock_arrival.txt]] $clock_source fall early] \
        [kolm_interface::latency [kolm_interface::arrivals [case_text keeper_gate_arrival.txt]] $clock_source fall late]
} -result {{{clk fall} 0.7969} {{clk fall} 0.7900}}

test interface-hold-greater {the greater of the two hold checks on a falling gate is taken, in either order} -body {
    set fall {hold {GATE v -> D v} -0.0660}
    set rise {hold {GATE v -> D ^} -0.4129}
    list [kolm_interface::latch_hold [list $fall $rise] GATE D] [kolm_interface::latch_hold [list $rise $fall] GATE D]
} -result {-0.0660 -0.0660}

test interface-hold-block {the block's latch from its report_dcalc text} -body {
    kolm_interface::latch_hold [kolm_interface::dcalc [case_text latch_dcalc.txt]] GATE D
} -result -0.0660

test interface-hold-rising-gate {a latch that closes on a rising gate fails} -body {
    kolm_interface::latch_hold {{hold {GATE_N ^ -> D v} 0.0500} {setup {GATE_N ^ -> D v} 0.2000}} GATE_N D
} -returnCodes error -result {no hold check on GATE_N falling (hold arcs: GATE_N ^ -> D v); a latch that captures a domino X must be open while its clock is high}

# The check's OpenSTA run on a case folder copied to scratch. Returns the
# exit status and the figures, or the log when there are none.
proc interface_run {name {remove {}} {environment {}}} {
    global interface_cases project_root kit_ss_lib kolm_ss_lib
    set folder [file join [make_scratch interface] $name]
    file copy [file join $interface_cases $name] $folder
    foreach file $remove {
        file delete [file join $folder $file]
    }
    set status [catch {exec env KOLM_INTERFACE=$folder KOLM_INTERFACE_DESIGN=$name \
        "KOLM_INTERFACE_LIBS=$kit_ss_lib $kolm_ss_lib" {*}$environment \
        sta -no_init -exit [file join $project_root flow kolm_interface_sta.tcl] < /dev/null 2>@1} output]
    set figures_path [file join $folder figures.tcl]
    if {![file exists $figures_path]} {
        return [list $status $output]
    }
    list $status [lindex [read_text $figures_path] 1]
}

test interface-sta-two-latches {OpenSTA finds both domino-fed latches at ss, and the one three clkbuf_1 behind clk fails} -body {
    lassign [interface_run two_latches] status figures
    lassign [kolm_interface::judge $figures] lines failures
    list $status [llength $figures] [lmap entry $figures {dict get $entry gate}] \
        [lmap entry $figures {expr {[dict get $entry gate_latency] > 0.3}}] \
        [lmap failure $failures {lindex $failure 0}] [lmap failure $failures {lindex $failure 5}]
} -result {0 2 {early_latch/GATE late_latch/GATE} {0 1} late_latch/GATE late_and/CLK}

test interface-sta-no-domino {a static cell's latch and a domino cell's flop give no entry} -body {
    lassign [interface_run no_domino] status figures
    list $status $figures [lindex [kolm_interface::judge $figures] 0]
} -result {0 {} {{no latch captures a domino X}}}

test interface-sta-no-parasitics {a case folder without its SPEF fails and writes no figures} -body {
    lassign [interface_run two_latches design.spef] status output
    list $status [regexp {kolm interface check: .*design\.spef} $output]
} -result {1 1}

test interface-sta-no-library {a run without the Liberty files fails and writes no figures} -body {
    lassign [interface_run two_latches {} {KOLM_INTERFACE_LIBS=}] status output
    list $status [regexp {kolm interface check: } $output]
} -result {1 1}

test interface-run-no-ss-liberty {the check in the flow stops where the fragment's ss Liberty is not named} -setup {
    set saved [array get ::env KOLM_*SS_LIB]
    array unset ::env KOLM_*SS_LIB
} -body {
    kolm_interface::run [make_scratch interface_run]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {kolm: no ss Liberty in KOLM_KIT_SS_LIB; the flow must run with flow/kolm.mk included}

# The hold slack script on a routed design's folder
proc latch_hold_run {results design} {
    global project_root
    set status [catch {exec env CORNER=ss RESULTS=$results DESIGN=$design \
        sta -no_init -no_splash -exit [file join $project_root scripts block latch_hold.tcl] < /dev/null 2>@1} output]
    list $status $output
}

test interface-latch-hold-no-results {the hold slack script fails on a folder without the routed files} -body {
    lassign [latch_hold_run [make_scratch empty] user_and] status output
    list $status [regexp {latch_hold: .*6_final\.v} $output]
} -result {1 1}

test interface-latch-hold-no-domino {the hold slack script fails on a design where no latch captures a domino X} -body {
    set results [make_scratch no_domino_results]
    foreach {from to} {design.v 6_final.v design.spef 6_final.spef design.sdc 6_final.sdc} {
        file copy [file join $interface_cases no_domino $from] [file join $results $to]
    }
    lassign [latch_hold_run $results no_domino] status output
    list $status [regexp -line {^latch_hold: no latch captures a domino X$} $output]
} -result {1 1}

test interface-check-no-results {the cross-check fails on a folder without the routed block} -body {
    set status [catch {exec env RESULTS=[make_scratch empty] sta -no_init -no_splash -exit \
        [file join $project_root scripts block interface_check.tcl] < /dev/null 2>@1} output]
    list $status [regexp {interface_check: .*6_final\.v} $output]
} -result {1 1}

# The SPEF that the check reads, from the files that estimate_parasitics
# wrote, with the environment's CORNERS and lists
proc parasitics_choice {files corners} {
    set folder [make_scratch spef]
    foreach name $files {
        close [open [file join $folder $name] w]
    }
    set saved [array get ::env {CORNERS *_LIB_FILES KOLM_SS_LIB}]
    array unset ::env {CORNERS}
    array unset ::env *_LIB_FILES
    set ::env(KOLM_SS_LIB) /kolm/lib/kolm__ss_100C_1v60.lib
    if {[llength $corners] > 0} {
        set ::env(CORNERS) [dict keys $corners]
        dict for {corner libraries} $corners {
            set ::env([string toupper $corner]_LIB_FILES) $libraries
        }
    }
    set status [catch {file tail [kolm_interface::parasitics_file $folder]} result]
    array unset ::env {CORNERS}
    array unset ::env *_LIB_FILES
    array set ::env $saved
    list $status $result
}

test interface-spef-single {without CORNERS the one file is read} -body {
    parasitics_choice design.spef {}
} -result {0 design.spef}

test interface-spef-corners {with CORNERS the file of the corner that reads our ss Liberty is read, in either order} -body {
    set tt {/kit/tt.lib /kolm/lib/kolm__tt_025C_1v80.lib}
    set ss {/kit/ss.lib /kolm/lib/kolm__ss_100C_1v60.lib}
    list [parasitics_choice {design_tt.spef design_ss.spef} [list tt $tt ss $ss]] \
        [parasitics_choice {design_tt.spef design_ss.spef} [list ss $ss tt $tt]]
} -result {{0 design_ss.spef} {0 design_ss.spef}}

test interface-spef-no-ss-corner {CORNERS that never read our ss Liberty fail} -body {
    parasitics_choice {design_tt.spef design_ff.spef} {tt {/kit/tt.lib} ff {/kit/ff.lib}}
} -match glob -result {1 {kolm: no parasitics of the ss corner among 2 files in *; a design with CORNERS must read KOLM_SS_LIB at one of them}}

test interface-spef-none {a folder without parasitics fails} -body {
    parasitics_choice {} {}
} -match glob -result {1 {kolm: no parasitics of the ss corner among 0 files in *}}

# The cross-check's reading of report_checks
set keeper_pins {keeper_and.keeper.level3/CLK keeper_and.keeper.level3/X {capture[1]$_DLATCH_P_/GATE}}

test interface-path-figures {the block's keeper latch path gives the four figures} -body {
    dict map {key value} [interface_paths::figures [case_text keeper_hold_path.txt] {*}$keeper_pins] {
        format %.4f $value
    }
} -result {clock_latency 0.7969 precharge 0.3360 gate_latency 0.7900 hold -0.0660}

test interface-path-other-pin {a report that does not pass the named CLK pin fails} -body {
    interface_paths::figures [case_text keeper_hold_path.txt] inner_and.inner.level3/CLK {*}[lrange $keeper_pins 1 end]
} -returnCodes error -result {the report's launch path does not pass inner_and.inner.level3/CLK}

test interface-path-no-hold {a report without the library hold time fails} -body {
    set text [string map {"library hold time" "library setup time"} [case_text keeper_hold_path.txt]]
    interface_paths::figures $text {*}$keeper_pins
} -returnCodes error -result {no library hold time in the report}

test interface-path-empty {a report with no path fails} -body {
    interface_paths::figures "No paths found.\n" {*}$keeper_pins
} -returnCodes error -result {no path in the report}

set check_figures {clock_latency 0.7969 precharge 0.3361 gate_latency 0.7900 hold -0.0660}

test interface-compare-within {figures 1 ps apart agree} -body {
    lindex [interface_paths::compare $check_figures [dict replace $check_figures precharge 0.3371] 0.001] 1
} -result {}

test interface-compare-past {a figure 1.1 ps apart is named, whichever source is the greater} -body {
    list [lindex [interface_paths::compare $check_figures [dict replace $check_figures hold -0.0649] 0.001] 1] \
        [lindex [interface_paths::compare [dict replace $check_figures hold -0.0649] $check_figures 0.001] 1]
} -result {hold hold}

test interface-compare-swapped-edge {the evaluate delay in place of the precharge delay is named} -body {
    lindex [interface_paths::compare [dict replace $check_figures precharge 0.3605] $check_figures 0.001] 1
} -result precharge

test interface-compare-missing {a source without a figure fails} -body {
    interface_paths::compare [dict remove $check_figures hold] $check_figures 0.001
} -returnCodes error -result {the check has no figure for hold}

remove_scratch
cleanupTests
