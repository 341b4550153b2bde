# The latch check's figures against OpenSTA's own report of the same path

package require Tcl 8.6

namespace eval interface_paths {}

# Figures of a hold path from report_checks -format full_clock_expanded:
# the launching CLK pin's latency, the CLK to X delay, the latch gate's
# latency and the library hold time. Each latency runs from the first pin
# of its clock section, the clock's source.
proc interface_paths::figures {text clock_pin output gate} {
    set lines [split $text \n]
    set split [lsearch -regexp $lines {^\s+-?[0-9.]+\s+data arrival time$}]
    if {$split < 0} {
        error "no path in the report"
    }
    set launch [pin_times [lrange $lines 0 $split]]
    set capture [pin_times [lrange $lines $split end]]
    foreach {section pins} [list launch [list $clock_pin $output] capture [list $gate]] {
        foreach pin $pins {
            if {![dict exists [set $section] $pin]} {
                error "the report's $section path does not pass $pin"
            }
        }
    }
    set hold_line [lsearch -inline -regexp [lrange $lines $split end] {library hold time$}]
    if {![regexp {^\s+(-?[0-9.]+)\s+-?[0-9.]+\s+library hold time$} $hold_line -> hold]} {
        error "no library hold time in the report"
    }
    set clock_arrival [dict get $launch $clock_pin]
    dict create \
        clock_latency [expr {$clock_arrival - [dict get $launch start]}] \
        precharge [expr {[dict get $launch $output] - $clock_arrival}] \
        gate_latency [expr {[dict get $capture $gate] - [dict get $capture start]}] \
        hold $hold
}

# Time at each pin line of one clock section and its path, with the first
# as start
proc interface_paths::pin_times {lines} {
    set times [dict create]
    foreach line $lines {
        if {[regexp {^\s+-?[0-9.]+\s+(-?[0-9.]+) [v^] (\S+) \(} $line -> time pin]} {
            if {[dict size $times] == 0} {
                dict set times start $time
            }
            dict set times $pin $time
        }
    }
    if {[dict size $times] == 0} {
        error "a clock section of the report has no pin"
    }
    return $times
}

# Lines that compare each figure, and the figures that differ by more than
# the tolerance (ns)
proc interface_paths::compare {check report tolerance} {
    set lines {}
    set differ {}
    foreach key {clock_latency precharge gate_latency hold} {
        foreach {source figures} [list check $check report $report] {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
                error "the $source has no figure for $key"
            }
        }
        set ours [dict get $check $key]
        set theirs [dict get $report $key]
        lappend lines [format "%-14s check %8.4f ns  report_checks %8.4f ns" $key $ours $theirs]
        # both sources print 0.1 ps, so the difference is compared in that unit
        if {round(abs($ours - $theirs) * 1e4) > round($tolerance * 1e4)} {
            lappend differ $key
        }
    }
    list $lines $differ
}
