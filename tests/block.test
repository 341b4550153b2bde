# scripts/block: the checks of the routed block and its timing report

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts block check_trees.tcl]
source [file join $project_root scripts block check_cts.tcl]
source [file join $project_root scripts block sta_paths.tcl]
source [file join $project_root scripts block sta_report.tcl]

set block_cases [file join $cases_dir block]

# Exit status and output of a block script run as a command
proc block_command {name args} {
    global project_root
    script_command [file join $project_root scripts block $name.tcl] {*}$args
}

# A netlist of the block's kolm instances in the routed Verilog's form
proc tree_netlist {{changes {}}} {
    set lines {"module wide_and (clk);" " input clk;"}
    dict for {name cell} [check_trees::expected] {
        if {[dict exists $changes $name]} {
            lassign [dict get $changes $name] name cell
            if {$name eq ""} {
                continue
            }
        }
        lappend lines " $cell \\$name  (.A(clk)," "    .X());"
    }
    lappend lines "endmodule"
    join $lines \n
}

proc check_text {text} {
    check_trees::compare [check_trees::expected] [check_trees::instances [netlist::parse $text]]
}

test block-trees-whole {a netlist with every tree whole passes} -body {
    check_text [tree_netlist]
} -result {}

test block-trees-count {the trees name 54 kolm instances} -body {
    dict size [check_trees::expected]
} -result 54

test block-trees-missing {a missing instance fails} -body {
    check_text [tree_netlist {keeper_and.keeper.level3 {"" ""}}]
} -result {{keeper_and.keeper.level3 is missing}}

test block-trees-renamed {a renamed instance fails twice over} -body {
    check_text [tree_netlist {static_and.level3 {static_and.level3_1 kolm__and3_static_1}}]
} -result {{static_and.level3 is missing} {static_and.level3_1 (kolm__and3_static_1) is not in any tree}}

test block-trees-other-cell {an instance of another cell fails} -body {
    check_text [tree_netlist [list "footless_and.level2\[1\].cell" [list "footless_and.level2\[1\].cell" kolm__and3_domino_keeper_1]]]
} -result {{footless_and.level2[1].cell is kolm__and3_domino_keeper_1, not kolm__and3_domino_footless_1}}

test block-trees-twice {an instance named twice is an error} -body {
    check_trees::instances [netlist::parse "[tree_netlist]\n kolm__and3_static_1 \\static_and.level3  (.A(clk));"]
} -returnCodes error -result {instance static_and.level3 appears twice}

test block-trees-missing-file {a missing netlist fails the command} -body {
    set script [file join $project_root scripts block check_trees.tcl]
    list [catch {exec tclsh $script [file join [make_scratch block] nosuch.v] 2>@1} output] $output
} -match glob -result {1 {check_trees: no netlist *nosuch.v*}}

test block-trees-command {the command passes the flat case netlist of the whole block} -body {
    block_command check_trees [file join $block_cases wide_and.v]
} -result {0 {check_trees: every tree holds its 13 AND3 cells, and the footless tree its two precharge clock cells, with 54 kolm instances in all
check_trees: every kolm data pin is driven by a launch flop, a kolm X or a constant}}

test block-trees-command-renamed {the command fails a netlist with a renamed instance and names it} -body {
    set path [file join [make_scratch block] wide_and.v]
    set channel [open $path w]
    puts $channel [string map {"\\static_and.level3 " "\\static_and.level3_1 "} [read_text [file join $block_cases wide_and.v]]]
    close $channel
    block_command check_trees $path
} -result {1 {check_trees: static_and.level3 is missing; static_and.level3_1 (kolm__and3_static_1) is not in any tree
child process exited abnormally}}

# what drives the kolm data pins
proc drivers_of {{changes {}}} {
    set text [read_text [file join $::block_cases block.v]]
    check_trees::data_drivers [netlist::parse [string map $changes $text]]
}

test block-drivers-whole {flops, kolm X, a tie cell and a literal constant pass} -body {
    drivers_of
} -result {}

test block-drivers-buffer {a buffer between a domino X and a footless input fails} -body {
    drivers_of {
        ".A(\\tree.first\[0\] ),\n    .B" ".A(hold1),\n    .B"
        " sky130_fd_sc_hd__dlxtp_1" " sky130_fd_sc_hd__dlygate4sd3_1 hold2 (.A(\\tree.first\[0\] ),\n    .X(hold1));\n sky130_fd_sc_hd__dlxtp_1"
    }
} -result {{tree.level2/A is driven by hold2/X (sky130_fd_sc_hd__dlygate4sd3_1)}}

test block-drivers-port {an input port on a kolm data pin fails} -body {
    drivers_of {".A(\\tree.in\[0\] ),\n    .B(\\tree.in\[1\] ),\n    .C(\\tree.in\[2\] ),\n    .X(\\tree.static_x" ".A(in\[0\]),\n    .B(\\tree.in\[1\] ),\n    .C(\\tree.in\[2\] ),\n    .X(\\tree.static_x"}
} -result {{tree.static/A: no cell drives in[0]}}

test block-drivers-open {an open kolm data pin fails} -body {
    drivers_of {".C(1'b1)" ".C()"}
} -result {{tree.level2/C is open}}

test block-drivers-other-flop {a flop that is not a launch flop fails} -body {
    drivers_of {"\\launch\[2\]\$_DFF_N_" "\\other\[2\]\$_DFF_N_"}
} -result {{tree.level1/C is driven by other[2]$_DFF_N_/Q (sky130_fd_sc_hd__dfxtp_1)} {tree.static/C is driven by other[2]$_DFF_N_/Q (sky130_fd_sc_hd__dfxtp_1)}}

test block-netlist-unreadable {a statement that cannot be read is an error} -body {
    netlist::parse "module m (a);\n input a;\n kolm__and3_static_1 u1 (.A(a), .B(a) .X());\nendmodule"
} -returnCodes error -result {netlist: no comma after pin B of u1}

# CTS-0041 on the routed block
proc cts_problems {log} {
    set instances [netlist::read_file [file join $::block_cases block.v]]
    check_cts::offending [check_cts::skipped_nets [read_text [file join $::block_cases $log]]] $instances
}

proc run_check_cts {log {netlist block.v}} {
    set script [file join $::project_root scripts block check_cts.tcl]
    list [catch {exec tclsh $script [file join $::block_cases $log] [file join $::block_cases $netlist] 2>@1} output] $output
}

test block-cts-domino {CTS-0041 on a domino X net fails} -body {
    cts_problems cts_domino.txt
} -result {{tree.first[0] (1 sink) is driven by tree.level1/X (kolm__and3_domino_keeper_1)}}

test block-cts-domino-command {the command exits 1 and names the net} -body {
    run_check_cts cts_domino.txt
} -result {1 {check_cts: CTS found a clock on the output of a domino cell:
  tree.first[0] (1 sink) is driven by tree.level1/X (kolm__and3_domino_keeper_1)
child process exited abnormally}}

test block-cts-other {CTS-0041 on a net that no domino X drives passes} -body {
    run_check_cts cts_other.txt
} -result {0 {check_cts: 1 nets skipped by CTS, none driven by a domino X
  net32 (1 sink)
check_cts: every footless CLK pin hangs on a PCLK, and the CLKD and PCLK nets reach 2 kolm CLK pins and nothing else}}

test block-cts-two {two offending nets are both named} -body {
    cts_problems cts_two.txt
} -result {{tree.first[0] (1 sink) is driven by tree.level1/X (kolm__and3_domino_keeper_1)} {tree.x (1 sink) is driven by tree.level2/X (kolm__and3_domino_footless_1)}}

test block-cts-two-reversed {two offending nets in the other order are both named} -body {
    cts_problems cts_two_reversed.txt
} -result {{tree.x (1 sink) is driven by tree.level2/X (kolm__and3_domino_footless_1)} {tree.first[0] (1 sink) is driven by tree.level1/X (kolm__and3_domino_keeper_1)}}

test block-cts-missing-log {a missing log fails} -body {
    run_check_cts nosuch.txt
} -match glob -result {1 {check_cts: no CTS log *nosuch.txt*}}

test block-cts-empty-log {an empty log fails} -body {
    run_check_cts cts_empty.txt
} -match glob -result {1 {check_cts: no clock tree synthesis in the log*}}

test block-cts-garbled-log {a CTS-0041 line that cannot be read fails} -body {
    run_check_cts cts_garbled.txt
} -match glob -result {1 {check_cts: cannot read the line: \[WARNING CTS-0041\] Net "tree.first\\\[0\\\]" has 1 si*}}

test block-cts-missing-netlist {a missing netlist fails} -body {
    run_check_cts cts_other.txt nosuch.v
} -match glob -result {1 {check_cts: no netlist *nosuch.v*}}

# cells between a precharge clock cell and the CLK pins it clocks
proc clock_problems {{changes {}}} {
    set text [read_text [file join $::block_cases block.v]]
    check_cts::precharge_clocks [netlist::parse [string map $changes $text]]
}

test block-pclk-whole {CLKD and PCLK straight on the CLK pins pass} -body {
    clock_problems
} -result {{} 2}

test block-pclk-buffer {a clock buffer between PCLK and a footless CLK fails at both ends} -body {
    clock_problems {
        ".CLK(\\tree.clk2 ),\n    .X(\\tree.x" ".CLK(leaf),\n    .X(\\tree.x"
        " sky130_fd_sc_hd__dlxtp_1" " sky130_fd_sc_hd__clkbuf_8 cts (.A(\\tree.clk2 ),\n    .X(leaf));\n sky130_fd_sc_hd__dlxtp_1"
    }
} -result {{{tree.pclk/PCLK drives cts/A (sky130_fd_sc_hd__clkbuf_8) on tree.clk2} {tree.level2/CLK is driven by cts/X (sky130_fd_sc_hd__clkbuf_8), not by a PCLK}} 1}

test block-pclk-clkd-buffer {a clock buffer between CLKD and level 1 fails} -body {
    clock_problems {
        ".CLK(\\tree.clk1 )" ".CLK(leaf)"
        " sky130_fd_sc_hd__dlxtp_1" " sky130_fd_sc_hd__clkbuf_8 cts (.A(\\tree.clk1 ),\n    .X(leaf));\n sky130_fd_sc_hd__dlxtp_1"
    }
} -result {{{tree.pclk/CLKD drives cts/A (sky130_fd_sc_hd__clkbuf_8) on tree.clk1}} 1}

test block-pclk-data-load {a PCLK that also drives a data pin fails} -body {
    clock_problems {".B(_1_)" ".B(\\tree.clk2 )"}
} -result {{{tree.pclk/PCLK drives tree.level2/B (kolm__and3_domino_footless_1) on tree.clk2}} 2}

test block-pclk-replica {a footless CLK on a domino X fails} -body {
    clock_problems {".CLK(\\tree.clk2 ),\n    .X(\\tree.x" ".CLK(\\tree.first\[0\] ),\n    .X(\\tree.x"}
} -result {{{tree.level2/CLK is driven by tree.level1/X (kolm__and3_domino_keeper_1), not by a PCLK}} 1}

test block-pclk-open {an open footless CLK fails} -body {
    clock_problems {".CLK(\\tree.clk2 ),\n    .X(\\tree.x" ".CLK(),\n    .X(\\tree.x"}
} -result {{{tree.level2/CLK has 0 drivers}} 1}

test block-pclk-command {the command exits 1 and names the cell} -body {
    set folder [make_scratch block]
    set text [string map [list " sky130_fd_sc_hd__dlxtp_1" " sky130_fd_sc_hd__clkbuf_8 cts (.A(\\tree.clk1 ),\n    .X(leaf));\n sky130_fd_sc_hd__dlxtp_1" \
        ".CLK(\\tree.clk1 )" ".CLK(leaf)"] [read_text [file join $::block_cases block.v]]]
    set path [file join $folder block.v]
    set channel [open $path w]
    puts $channel $text
    close $channel
    run_check_cts cts_other.txt $path
} -result {1 {check_cts: a cell sits between a precharge clock cell and the CLK pins it clocks:
  tree.pclk/CLKD drives cts/A (sky130_fd_sc_hd__clkbuf_8) on tree.clk1
child process exited abnormally}}

# report_checks text
proc path_text {name} {
    sta_paths::figures [read_text [file join $::block_cases $name]]
}

test block-path-borrowed {a latch path with time borrowed} -body {
    path_text path_borrowed.txt
} -result {arrival 0.94 slack 0.00 borrowed 0.60 clock clk edge rise edge_time 0.00}

test block-path-violated {a hold violation keeps its sign and borrows nothing} -body {
    path_text path_violated.txt
} -result {arrival 0.52 slack -0.33 borrowed 0.00 clock clk edge rise edge_time 0.00}

test block-path-fall-edge {a path from the flops starts at the inverted clock's edge} -body {
    path_text path_fall_edge.txt
} -result {arrival 3.84 slack 1.50 borrowed 0.00 clock clk' edge rise edge_time 2.50}

test block-path-none {a report without a path is an error} -body {
    path_text path_none.txt
} -returnCodes error -result {no path in the report}

test block-path-no-edge {a path without its launch clock line is an error} -body {
    set text [read_text [file join $block_cases path_violated.txt]]
    sta_paths::figures [regsub -all -line {^.*clock clk \(rise edge\)$} $text {}]
} -returnCodes error -result {no launch clock edge in the report}

# the report from the figures of each corner
proc figures_file {figures} {
    set path [file join [make_scratch block] figures.tcl]
    set channel [open $path w]
    puts $channel $figures
    close $channel
    return $path
}

set tt_figures [string trim [read_text [file join $block_cases figures_tt.tcl]]]

test block-figures-read {a whole figures file is read} -body {
    dict get [sta_report::read_figures [file join $block_cases figures_tt.tcl]] trees footless footless_hold
} -result -0.615

test block-figures-missing-key {a tree without one of its figures is an error} -body {
    sta_report::read_figures [figures_file [dict remove $tt_figures trees]]
} -returnCodes error -match glob -result {*: no corner or trees}

test block-figures-missing-figure {a tree without its delay is an error} -body {
    set figures $tt_figures
    dict unset figures trees keeper delay
    sta_report::read_figures [figures_file $figures]
} -returnCodes error -match glob -result {*: no delay for the keeper tree}

test block-figures-not-number {a figure that is not a number is an error} -body {
    set figures $tt_figures
    dict set figures trees static hold n/a
    sta_report::read_figures [figures_file $figures]
} -returnCodes error -match glob -result {*: hold of the static tree is n/a}

test block-figures-missing-file {a missing figures file is an error} -body {
    sta_report::read_figures [file join $block_cases nosuch.tcl]
} -returnCodes error -match glob -result {no figures *nosuch.tcl}

test block-report-negative {a negative slack is named} -body {
    sta_report::negatives [list $tt_figures]
} -result {{hold_rising on the footless inputs of the footless tree at tt (-0.615 ns)}}

test block-report-none-negative {no negative slack gives no name} -body {
    set figures $tt_figures
    dict set figures trees footless footless_hold 0.001
    sta_report::negatives [list $figures]
} -result {}

test block-report-line {the report says when no slack is negative} -body {
    set figures $tt_figures
    dict set figures trees footless footless_hold 0.000
    lindex [split [sta_report::markdown "make run of test" [list $figures]] \n] end
} -result {No slack is negative.}

# figures_ss.tcl has the keeper tree's latch hold negative
test block-report-command {the command writes the report of both corners and prints it} -body {
    set report [file join [make_scratch block] wide_and_sta.md]
    lassign [block_command sta_report $report "make run of test" \
        [file join $block_cases figures_tt.tcl] [file join $block_cases figures_ss.tcl]] status output
    set lines [split $output \n]
    list $status [string equal [string trimright [read_text $report]] $output] \
        [regexp -all -line {^\| (?:tt|ss) \| } $output] [lsearch -inline $lines {| ss | keeper | 13 |*}] [lindex $lines end]
} -result {0 1 16 {| ss | keeper | 13 | 195.19 | clk rise | 1.81 | +1.980 | none | none |} {Negative slack: hold_rising on the footless inputs of the footless tree at tt (-0.615 ns), hold at the latch of the keeper tree at ss (-0.040 ns).}}

test block-report-command-missing {a missing figures file fails the command and writes no report} -body {
    set report [file join [make_scratch block] wide_and_sta.md]
    set result [block_command sta_report $report "make run of test" \
        [file join $block_cases figures_tt.tcl] [file join $block_cases nosuch.tcl]]
    list {*}$result [file exists $report]
} -match glob -result {1 {sta_report: no figures *nosuch.tcl*} 0}

# OpenSTA on the flat case netlist, which stands in for the routed block
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}

# A results folder of the case block, with the given constraints
proc sta_results {{sdc wide_and.sdc}} {
    set results [make_scratch block_results]
    foreach {case name} [list wide_and.v 6_final.v $sdc 6_final.sdc wide_and.spef 6_final.spef] {
        file copy [file join $::block_cases $case] [file join $results $name]
    }
    return $results
}

proc run_sta_corner {corner results} {
    global project_root pdk_root
    exec env CORNER=$corner RESULTS=$results FIGURES=[file join $results figures_$corner.tcl] \
        KOLM_ROOT=$project_root PDK_ROOT=$pdk_root \
        timeout 120 sta -no_init -exit [file join $project_root scripts block sta_corner.tcl] < /dev/null 2>@1
}

test block-sta-corner {each corner gives every tree's edge, cells, area and the slacks its domino inputs have} -body {
    set results [sta_results]
    set found {}
    foreach corner {tt ss} {
        run_sta_corner $corner $results
        set figures [sta_report::read_figures [file join $results figures_$corner.tcl]]
        set trees [dict get $figures trees]
        lappend found [dict get $figures corner] [lmap tree [dict keys $trees] {
            set row [dict get $trees $tree]
            list $tree [dict get $row edge] [dict get $row cells] [dict get $row area] \
                {*}[lmap key {footed_setup footless_setup footless_hold} {expr {[dict get $row $key] ne ""}}]
        }]
    }
    set found
} -result {tt {{static fall 13 130.12 0 0 0} {keeper rise 13 195.19 1 0 0} {{inner precharge} rise 13 260.25 1 0 0} {footless rise 15 285.27 1 1 1}} ss {{static fall 13 130.12 0 0 0} {keeper rise 13 195.19 1 0 0} {{inner precharge} rise 13 260.25 1 0 0} {footless rise 15 285.27 1 1 1}}}

test block-sta-corner-unchecked {a domino input without its setup check fails the corner and writes no figures} -body {
    set results [sta_results unchecked.sdc]
    set status [catch {run_sta_corner tt $results} output]
    list $status [lsearch -inline [split $output \n] Error:*] [file exists [file join $results figures_tt.tcl]]
} -match glob -result {1 {Error: *1 of 39 pins have no max check} 0}

remove_scratch
cleanupTests
