# OpenSTA figures of the routed block wide_and at one corner
#
#   CORNER=tt RESULTS=... FIGURES=... sta -no_init -exit scripts/block/sta_corner.tcl
#
# Reads the routed netlist, its tt parasitics and constraints from RESULTS
# with the kit's Liberty and ours at CORNER, and writes FIGURES, a Tcl dict
# of each tree's figures that scripts/block/sta_report.tcl turns into the
# report. Each corner runs in a process of its own.

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir sta_paths.tcl]
source [file join $script_dir routed.tcl]

set results $::env(RESULTS)
set corner $::env(CORNER)

# tree, its cells' name prefix, its last cell and its reference clock edge
set trees {
    static            static_and.   static_and.level3        fall
    keeper            keeper_and.   keeper_and.keeper.level3 rise
    {inner precharge} inner_and.    inner_and.inner.level3   rise
    footless          footless_and. footless_and.level3      rise
}

routed::load $corner $results wide_and

proc path_figures {args} {
    set scratch [file join $::results sta_path_$::corner.txt]
    report_checks -corner $::corner {*}$args > $scratch
    set channel [open $scratch r]
    set text [read $channel]
    close $channel
    if {[catch {sta_paths::figures $text} figures]} {
        error "report_checks $args: $figures"
    }
    return $figures
}

# Worst slack over the checks at the pins, each pin with one at least
proc worst_slack {pins delay} {
    set ends [find_timing_paths -corner $::corner -to $pins -path_delay $delay \
        -group_path_count [llength $pins] -endpoint_path_count 1]
    set worst ""
    set checked {}
    foreach end $ends {
        set slack [get_property $end slack]
        lappend checked [get_full_name [get_property $end endpoint]]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    set unchecked [expr {[llength $pins] - [llength [lsort -unique $checked]]}]
    if {$unchecked > 0} {
        error "$unchecked of [llength $pins] pins have no $delay check"
    }
    format %.3f $worst
}

set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dl*"]
if {[llength $latches] != 4} {
    error "[llength $latches] capture latches, where the block has 4"
}
set kolm [get_cells -filter "ref_name =~ kolm__*"]

set figures [dict create corner $corner trees {}]
foreach {name prefix last edge} $trees {
    set tree [dict create edge $edge]

    # paths into the latch
    set pin [get_pins $last/X]
    set late [path_figures -through $pin -path_delay max]
    set early [path_figures -through $pin -path_delay min]
    dict set tree latest [dict get $late arrival]
    dict set tree setup [dict get $late slack]
    dict set tree borrowed [dict get $late borrowed]
    dict set tree earliest [dict get $early arrival]
    dict set tree hold [dict get $early slack]

    # Delay from the reference edge. OpenSTA 3.1.0 finds no path for an edge
    # of a clock combined with -through once an earlier search went through
    # the same pin, so the path is asked for up to the latch input instead.
    set loads [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
    set latch_names [lmap latch $latches {get_full_name $latch}]
    if {[llength $loads] != 1 || [get_full_name [get_cells -of_objects $loads]] ni $latch_names} {
        error "$last/X drives [llength $loads] pins, where it drives one latch"
    }
    set launch [path_figures -${edge}_from [get_clocks clk] -to $loads -path_delay max]
    dict set tree delay [format %.2f [expr {[dict get $launch arrival] - [dict get $launch edge_time]}]]

    # cells, area and data pins
    set cells 0
    set area 0.0
    set footed {}
    set footless {}
    foreach cell $kolm {
        set cell_name [get_full_name $cell]
        if {![string match $prefix* $cell_name]} {
            continue
        }
        incr cells
        set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
        set ref [get_property $cell ref_name]
        foreach data {A B C} {
            switch -glob $ref {
                kolm__and3_domino_footless_* {lappend footless [get_pins $cell_name/$data]}
                kolm__and3_domino_* {lappend footed [get_pins $cell_name/$data]}
            }
        }
    }
    dict set tree cells $cells
    dict set tree area [format %.2f $area]
    dict set tree footed_setup [expr {[llength $footed] ? [worst_slack $footed max] : ""}]
    dict set tree footless_setup [expr {[llength $footless] ? [worst_slack $footless max] : ""}]
    dict set tree footless_hold [expr {[llength $footless] ? [worst_slack $footless min] : ""}]
    dict set figures trees $name $tree
}

set channel [open $::env(FIGURES) w]
puts $channel $figures
close $channel
puts $figures
