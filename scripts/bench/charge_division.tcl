# Charge division on a domino cell's extracted netlist, against the charge-sharing bench
#
#   tclsh scripts/bench/charge_division.tcl NETLIST RUN_LOG
#
# NETLIST is a netlist written by signoff extract, RUN_LOG the ngspice output of
# benches/charge_sharing_keeper.sp on it at tt. Exits 1 when the drop of dyn that
# the bench measured is more than 1.5 times off the hand calculation either way.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval charge_division {
    # Zero-bias capacitances of the kit's tt model cards (libs.tech/combined,
    # continuous models with the tt parameters): gate oxide from toxe, overlap
    # cgso plus the fringe cf, junction cjs, cjsws and cjswgs.
    # Units: fF/um2 for area, fF/um for perimeter and width.
    variable devices {
        sky130_fd_pr__nfet_01v8 {
            type n oxide 8.325 overlap 0.2463 area 1.35 perimeter 0.0367 gate_edge 0.2382
        }
        sky130_fd_pr__pfet_01v8_hvt {
            type p oxide 8.163 overlap 0.0713 area 0.746 perimeter 0.0928 gate_edge 0.2480
        }
    }

    # Bench figures the calculation reads
    variable figures {dyn_before n1_at_a n2_at_a dyn_first_drop_v}

    # How far the measured drop may lie from the calculated one, as a ratio
    variable ratio_limit 1.5
}

proc charge_division::read_netlist {path} {
    variable devices
    set state before
    set transistors {}
    set capacitors {}
    foreach statement [figures::spice_statements $path netlist] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $state,$keyword {
            before,.subckt {
                set state inside
            }
            inside,.ends {
                set state after
            }
            inside,x* {
                if {[llength $words] < 6} {
                    error "$path line $number: a device needs four nodes and a model: $line"
                }
                lassign $words name drain gate source body model
                if {![dict exists $devices $model]} {
                    error "$path line $number: no capacitance figures for model $model"
                }
                set device [dict create name $name drain $drain gate $gate source $source body $body model $model]
                foreach pair [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $pair -> key value]} {
                        error "$path line $number: not a parameter: $pair"
                    }
                    dict set device [string tolower $key] [figures::spice_number $value]
                }
                foreach key {w l ad as pd ps} {
                    if {![dict exists $device $key]} {
                        error "$path line $number: device $name has no $key"
                    }
                }
                lappend transistors $device
            }
            inside,c* {
                if {[llength $words] != 4} {
                    error "$path line $number: a capacitor needs two nodes and a value: $line"
                }
                lassign $words name first second value
                lappend capacitors [dict create name $name first $first second $second \
                    farad [figures::spice_number $value]]
            }
            default {
                error "$path line $number: unparsed line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "$path holds no whole subcircuit"
    }
    return [dict create transistors $transistors capacitors $capacitors]
}

# Is a transistor's channel formed, given logic levels of gate nets?
proc charge_division::conducts {device type levels} {
    set gate [dict get $device gate]
    if {![dict exists $levels $gate]} {
        return 0
    }
    set level [dict get $levels $gate]
    return [expr {$type eq "n" ? $level == 1 : $level == 0}]
}

# Capacitance of one node in fF. The other side of every capacitance is
# taken as fixed. A channel that conducts puts half its oxide capacitance on
# each of its two ends.
proc charge_division::node_capacitance {netlist node levels} {
    variable devices
    set total 0.0
    set seen 0

    foreach capacitor [dict get $netlist capacitors] {
        if {[dict get $capacitor first] eq $node || [dict get $capacitor second] eq $node} {
            set total [expr {$total + [dict get $capacitor farad] * 1e15}]
            set seen 1
        }
    }

    foreach device [dict get $netlist transistors] {
        set figures [dict get $devices [dict get $device model]]
        set width [dict get $device w]
        set channel [expr {[dict get $figures oxide] * $width * [dict get $device l]}]
        set overlap [expr {[dict get $figures overlap] * $width}]
        set on [conducts $device [dict get $figures type] $levels]

        if {[dict get $device gate] eq $node} {
            set total [expr {$total + $channel + 2 * $overlap}]
            set seen 1
        }
        foreach {terminal area perimeter} {drain ad pd source as ps} {
            if {[dict get $device $terminal] ne $node} {
                continue
            }
            set junction [expr {[dict get $figures area] * [dict get $device $area]
                + [dict get $figures perimeter] * [dict get $device $perimeter]
                + [dict get $figures gate_edge] * $width}]
            set total [expr {$total + $junction + $overlap + ($on ? $channel / 2 : 0)}]
            set seen 1
        }
    }

    if {!$seen} {
        error "node $node is not in the netlist"
    }
    return $total
}

# Drop of dyn when it shares its charge with n1 and n2, starting from the
# bench's own levels: dyn at dyn_before, n1 and n2 at their emptied levels.
proc charge_division::predicted_drop {netlist levels start} {
    set dyn [node_capacitance $netlist dyn $levels]
    set n1 [node_capacitance $netlist n1 $levels]
    set n2 [node_capacitance $netlist n2 $levels]
    set v_dyn [dict get $start dyn_before]
    set settled [expr {($dyn * $v_dyn + $n1 * [dict get $start n1_at_a]
        + $n2 * [dict get $start n2_at_a]) / ($dyn + $n1 + $n2)}]
    return [dict create c_dyn_ff $dyn c_n1_ff $n1 c_n2_ff $n2 \
        settled_v $settled drop_v [expr {$v_dyn - $settled}]]
}

proc charge_division::read_figures {path} {
    variable figures
    figures::read_log $path $figures
}

# Compare the measured drop with the calculated one. Returns a dict with
# the figures and pass 1 or 0.
proc charge_division::judge {measured calculated} {
    variable ratio_limit
    if {$calculated <= 0} {
        error "the calculated drop is $calculated V, so there is nothing to compare"
    }
    figures::ratio_within $measured $calculated $ratio_limit
}

proc charge_division::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh charge_division.tcl NETLIST RUN_LOG"
        return 2
    }
    lassign $arguments netlist_path log_path
    if {[catch {
        set netlist [read_netlist $netlist_path]
        set measured [read_figures $log_path]
        # A rises into an evaluate with B = 1, C = 0 and X low.
        set levels {CLK 1 A 1 B 1 C 0 X 0}
        set calculation [predicted_drop $netlist $levels $measured]
        set verdict [judge [dict get $measured dyn_first_drop_v] [dict get $calculation drop_v]]
    } message]} {
        puts stderr "charge_division: $message"
        return 1
    }

    set shown {}
    foreach name {c_dyn_ff c_n1_ff c_n2_ff settled_v drop_v} {
        dict set shown hand_$name [dict get $calculation $name]
    }
    dict set shown bench_drop_v [dict get $measured dyn_first_drop_v]
    figures::report charge_division $shown $verdict \
        "the bench's drop agrees with the charge division" \
        "the bench's drop is more than $charge_division::ratio_limit times off the charge division"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [charge_division::main $argv]
}
