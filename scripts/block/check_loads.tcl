# Every earlier-stage X net of the footless tree within the load that the
# precharge clock cell's replica carries
#
#   tclsh scripts/block/check_loads.tcl LIMIT_FF VERILOG SPEF LIBERTY...
#
# VERILOG and SPEF are the routed block's. A net's load is its SPEF wire
# capacitance and the Liberty capacitance of every pin on it but the X that
# drives it. Exits 1 when a net is heavier than LIMIT_FF, or when an input
# is missing or cannot be read in full.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] chain_bench.tcl]

namespace eval check_loads {}

# Each earlier-stage X net as {net load level}, heaviest first, and those
# over the limit
proc check_loads::judge {cases loads limit} {
    set rows {}
    foreach case $cases {
        lassign $case - - - net level
        dict set rows $net [list $net [dict get $loads $net] $level]
    }
    set rows [lsort -real -decreasing -index 1 [lsort -index 0 [dict values $rows]]]
    set over {}
    foreach row $rows {
        if {[lindex $row 1] > $limit} {
            lappend over $row
        }
    }
    list $rows $over
}

proc check_loads::main {arguments} {
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh check_loads.tcl LIMIT_FF VERILOG SPEF LIBERTY..."
        return 2
    }
    set liberty_paths [lassign $arguments limit verilog_path spef_path]
    if {[catch {
        if {![string is double -strict $limit] || $limit <= 0} {
            error "the limit \"$limit\" is not a capacitance in fF"
        }
        set instances [netlist::read_file $verilog_path]
        lassign [chain_bench::parse_spef [figures::read_input $spef_path SPEF]] design nets
        set libraries [chain_bench::read_libraries $liberty_paths]
        set tree [lsort [lsearch -all -inline -glob [dict keys $instances] $chain_bench::prefix*]]
        lassign [chain_bench::earlier_loads $instances [netlist::drivers $instances] $tree $nets $libraries] cases loads
        if {[llength $cases] == 0} {
            error "no footless data pin on an earlier-stage X net"
        }
        lassign [judge $cases $loads $limit] rows over
    } message]} {
        puts stderr "check_loads: $message"
        return 1
    }
    if {[llength $over] > 0} {
        puts stderr "check_loads: earlier-stage X nets over the $limit fF that the precharge clock cell is sized for:"
        foreach row $over {
            puts stderr "  [lindex $row 0] (level [expr {[lindex $row 2] - 1}] X): [lindex $row 1] fF"
        }
        return 1
    }
    puts "check_loads: [llength $rows] earlier-stage X nets, every one within $limit fF"
    foreach row $rows {
        puts "  [lindex $row 0] (level [expr {[lindex $row 2] - 1}] X): [lindex $row 1] fF"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [check_loads::main $argv]
}
