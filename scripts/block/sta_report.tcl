# OpenSTA report of the routed block wide_and at tt and ss
#
#   sta -no_init -exit scripts/block/sta_report.tcl
#
# Reads the routed netlist, its parasitics and constraints from RESULTS (an
# environment variable), with the kit's Liberty and ours at each corner, and
# writes REPORT: the latest and earliest path through each tree into its
# capture latch, with setup and hold slack. RUN_NAME names the run in the
# report. The parasitics were extracted at tt and serve both corners.

set results $::env(RESULTS)
set report $::env(REPORT)
set run $::env(RUN_NAME)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

set corners {
    tt {sky130_fd_sc_hd__tt_025C_1v80.lib lib/kolm__tt_025C_1v80.lib}
    ss {sky130_fd_sc_hd__ss_100C_1v60.lib lib/kolm__ss_100C_1v60.lib}
}
set trees {
    static static_and.level3
    keeper keeper_and.keeper.level3
    {inner precharge} inner_and.inner.level3
    footless footless_and.level3
}

define_corners {*}[dict keys $corners]
dict for {corner libs} $corners {
    read_liberty -corner $corner [file join $kit_lib [lindex $libs 0]]
    read_liberty -corner $corner [lindex $libs 1]
}
read_verilog [file join $results 6_final.v]
link_design wide_and
read_spef [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]

# Arrival, slack and time borrowed of the worst path that report_checks
# finds with the given options
proc path_figures {args} {
    set scratch [file join $::results sta_path.txt]
    report_checks {*}$args > $scratch
    set channel [open $scratch r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $text -> arrival]
            || ![regexp -line {^\s*(-?[0-9.]+)\s+slack} $text -> slack]} {
        error "no path for report_checks $args"
    }
    set borrowed 0.00
    regexp -line {^actual time borrow\s+(-?[0-9.]+)} $text -> borrowed
    list $arrival $slack $borrowed
}

set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dl*"]
if {[llength $latches] != 4} {
    error "[llength $latches] capture latches, where the block has 4"
}

set lines [list "# wide_and: timing of the routed block" "" \
    "Written by scripts/block/sta_report.tcl with OpenSTA from the $run." \
    "The routed netlist and its tt parasitics are timed with the kit's" \
    "Liberty and ours at each corner, at a 5 ns clock. Slacks are in ns." ""]

lappend lines "| corner | tree | latest arrival at the latch | setup slack | borrowed | earliest arrival | hold slack |" \
    "|---|---|---|---|---|---|---|"
dict for {corner libs} $corners {
    foreach {name cell} $trees {
        set pin [get_pins $cell/X]
        lassign [path_figures -corner $corner -through $pin -path_delay max] late setup borrowed
        lassign [path_figures -corner $corner -through $pin -path_delay min] early hold -
        lappend lines "| $corner | $name | $late | $setup | $borrowed | $early | $hold |"
    }
}
lappend lines "" \
    "Arrivals are in ns after clk rises. A latch open while clk is high lends" \
    "the late paths time, so their setup slack is zero with the time borrowed" \
    "beside it." ""
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
