# CLK pin capacitance in the Liberty against the gates on CLK
#
#   tclsh scripts/char/clock_capacitance.tcl NETLIST LIBERTY CELL
#
# NETLIST is the cell's netlist from signoff extract, with sizes in um. Each
# device gated by CLK adds its oxide and both overlaps, from the zero-bias
# figures that the charge division uses. Exits 1 when the Liberty's capacitance is more than
# 1.5 times off either way.

package require Tcl 8.6

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir .. bench charge_division.tcl]
source [file join $char_dir liberty.tcl]

namespace eval clock_capacitance {
    variable ratio_limit 1.5
}

proc clock_capacitance::gate_ff {netlist pin} {
    set total 0.0
    set count 0
    foreach device [dict get $netlist transistors] {
        if {[dict get $device gate] ne $pin} {
            continue
        }
        set figures [dict get $charge_division::devices [dict get $device model]]
        set width [dict get $device w]
        set length [dict get $device l]
        set total [expr {$total + $width * $length * [dict get $figures oxide]
            + 2.0 * $width * [dict get $figures overlap]}]
        incr count
    }
    if {$count == 0} {
        error "no device has its gate on $pin"
    }
    return $total
}

proc clock_capacitance::main {arguments} {
    variable ratio_limit
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh clock_capacitance.tcl NETLIST LIBERTY CELL"
        return 2
    }
    lassign $arguments netlist_path liberty_path cell
    if {[catch {
        set hand [gate_ff [charge_division::read_netlist $netlist_path] CLK]
        set liberty [expr {1000.0 * [char::pin_value [figures::read_input $liberty_path Liberty] $cell CLK capacitance]}]
        set verdict [figures::ratio_within $liberty $hand $ratio_limit]
    } message]} {
        puts stderr "clock_capacitance: $message"
        return 1
    }
    figures::report clock_capacitance [dict create hand_gate_ff $hand liberty_clk_ff $liberty] \
        $verdict "the CLK capacitance agrees with the gates on CLK" \
        "the CLK capacitance is more than $ratio_limit times off the gates on CLK"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [clock_capacitance::main $argv]
}
