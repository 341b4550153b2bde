# scripts/block: the check that each tree of the routed block holds its cells

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root scripts block check_trees.tcl]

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
    check_trees::compare [check_trees::expected] [check_trees::instances $text]
}

test block-trees-whole {a netlist with every tree whole passes} -body {
    check_text [tree_netlist]
} -result {}

test block-trees-count {the trees name 56 kolm instances} -body {
    dict size [check_trees::expected]
} -result 56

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
    check_trees::instances "[tree_netlist]\n kolm__and3_static_1 \\static_and.level3  (.A(clk));"
} -returnCodes error -result {instance static_and.level3 appears twice}

test block-trees-missing-file {a missing netlist fails the command} -body {
    set script [file join $project_root scripts block check_trees.tcl]
    list [catch {exec tclsh $script [file join [make_scratch block] nosuch.v] 2>@1} output] $output
} -match glob -result {1 {check_trees: no netlist *nosuch.v*}}

remove_scratch
cleanupTests
