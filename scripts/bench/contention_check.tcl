# Footless chain's contention charge against the inputs-high supply current
#
#   tclsh scripts/bench/contention_check.tcl VALUES_CSV
#
# VALUES_CSV is signoff's spec/values.csv, which holds the tt figures of
# benches/footless_chain.sp and benches/footless_inputs_high.sp. While a
# precharge clock is late, the footless cell draws about the current of its
# precharge PMOS fighting the whole stack, so the charge is close to that
# current times the overlap. Where the clock leads there is no overlap and
# the charge must be zero. Each level and load case of the chain is
# compared, and the command exits 1 when one charge is more than 1.5 times
# off, or not zero where it must be.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval contention_check {
    variable ratio_limit 1.5
    variable cases {level2_lightest level2_heaviest level3_lightest level3_heaviest}
}

# Charge in fC from a current in uA over an overlap given as a negative
# rise margin in ps, zero where the margin is not negative
proc contention_check::expected_fc {supply_ua rise_margin_ps} {
    if {$supply_ua <= 0} {
        error "the inputs-high current is $supply_ua uA, so there is nothing to compare"
    }
    if {$rise_margin_ps >= 0} {
        return 0.0
    }
    expr {$supply_ua * -$rise_margin_ps * 1e-3}
}

# A charge against its expected value: ratio and pass, with no ratio where
# the expected charge is zero
proc contention_check::verdict {charge expected} {
    variable ratio_limit
    if {$expected == 0} {
        return [dict create ratio "" pass [expr {$charge == 0}]]
    }
    figures::ratio_within $charge $expected $ratio_limit
}

proc contention_check::main {arguments} {
    variable ratio_limit
    variable cases
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh contention_check.tcl VALUES_CSV"
        return 2
    }
    if {[catch {
        set values [figures::read_values [lindex $arguments 0]]
        set current [figures::value $values footless_inputs_high_current tt]
        set results {}
        foreach case $cases {
            set charge [figures::value $values footless_chain_${case}_contention tt]
            set margin [figures::value $values footless_chain_${case}_rise tt]
            set expected [expected_fc $current $margin]
            lappend results $case $margin $charge $expected [verdict $charge $expected]
        }
    } message]} {
        puts stderr "contention_check: $message"
        return 1
    }

    set failed {}
    puts [format "%-16s %10s %12s %12s %7s" case "rise (ps)" "bench (fC)" "hand (fC)" ratio]
    foreach {case margin charge expected verdict} $results {
        set ratio -
        if {[dict get $verdict ratio] ne ""} {
            set ratio [format %.3f [dict get $verdict ratio]]
        }
        puts [format "%-16s %10.1f %12.4g %12.4g %7s" $case $margin $charge $expected $ratio]
        if {![dict get $verdict pass]} {
            lappend failed $case
        }
    }
    if {[llength $failed] > 0} {
        puts stderr "contention_check: the bench's charge is more than $ratio_limit times off the current times the overlap, or not zero without an overlap, in [join $failed {, }]"
        return 1
    }
    puts "contention_check: every charge agrees with the current times the overlap (zero where the clock leads)"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [contention_check::main $argv]
}
