# Footless chain's contention charge against the inputs-high supply current
#
#   tclsh scripts/bench/contention_check.tcl VALUES_CSV
#
# VALUES_CSV is signoff's spec/values.csv, which holds the tt figures of
# benches/footless_chain.sp and benches/footless_inputs_high.sp. While the precharge
# clock is late, the footless cell draws about the current of its precharge
# PMOS fighting the whole stack, so the charge is close to that current
# times the overlap. Exits 1 when the bench's charge is more than 1.5 times
# off either way, or when there is no overlap to compare.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval contention_check {
    variable ratio_limit 1.5
}

# Charge in fC from a current in uA over an overlap given as a negative
# rise margin in ps
proc contention_check::expected_fc {supply_ua rise_margin_ps} {
    if {$rise_margin_ps >= 0} {
        error "the precharge clock rose $rise_margin_ps ps before the data, so there is no overlap to compare"
    }
    if {$supply_ua <= 0} {
        error "the inputs-high current is $supply_ua uA, so there is nothing to compare"
    }
    expr {$supply_ua * -$rise_margin_ps * 1e-3}
}

proc contention_check::main {arguments} {
    variable ratio_limit
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh contention_check.tcl VALUES_CSV"
        return 2
    }
    if {[catch {
        set values [figures::read_values [lindex $arguments 0]]
        set charge [figures::value $values footless_chain_contention tt]
        set expected [expected_fc [figures::value $values footless_inputs_high_current tt] \
            [figures::value $values footless_chain_rise_margin tt]]
        set verdict [figures::ratio_within $charge $expected $ratio_limit]
    } message]} {
        puts stderr "contention_check: $message"
        return 1
    }

    figures::report contention_check \
        [dict create hand_contention_fc $expected bench_contention_fc $charge] \
        $verdict "the bench's charge agrees with the current times the overlap" \
        "the bench's charge is more than $ratio_limit times off the current times the overlap"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [contention_check::main $argv]
}
