# The latches that capture a domino X, judged after CTS at ss
#
# A domino X falls the precharge delay after its CLK falls, so a latch that
# captures it must close before then. For each latch whose D is reached
# from a domino X, the gate's clock latency less the domino CLK pin's must
# stay below the precharge delay (CLK fall to X fall at the X net's load)
# less the latch's hold time. The figures come from OpenSTA with the ss
# Liberty files, in a process of its own (kolm_interface_sta.tcl).

package require Tcl 8.6

namespace eval kolm_interface {
    variable flow_dir [file dirname [file normalize [info script]]]
}

# report_arrival at a clock pin, as a dict from "clock edge" (the edge at
# the clock's source) to {rise_min rise_max fall_min fall_max}, with ""
# where the pin sees no such edge
proc kolm_interface::arrivals {text} {
    set number {-?[0-9]+\.[0-9]+}
    set value "($number|---)"
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp "^\\((\\S+) (\\^|v)\\) r $value:$value f $value:$value\$" [string trim $line] \
                -> clock edge rise_min rise_max fall_min fall_max]} {
            error "cannot read the arrival line: $line"
        }
        dict set found "$clock [expr {$edge eq "^" ? "rise" : "fall"}]" \
            [string map {--- {{}}} [list $rise_min $rise_max $fall_min $fall_max]]
    }
    if {[dict size $found] == 0} {
        error "no clock arrives at the pin"
    }
    return $found
}

# The arcs of report_dcalc, as {type arc figure}: the arc type above it,
# the arc's own line (such as "CLK v -> X v") and the first "Delay =" or
# "Check =" figure below it
proc kolm_interface::dcalc {text} {
    set arcs {}
    set type ""
    set arc ""
    foreach line [split $text \n] {
        if {[regexp {^Arc type: (.+)$} $line -> type]} {
            continue
        }
        if {[regexp {^\S+ [v^] -> \S+ [v^]$} $line]} {
            set arc $line
            continue
        }
        if {$arc ne "" && [regexp {^(?:Delay|Check) = (-?[0-9]+\.[0-9]+)$} $line -> figure]} {
            lappend arcs [list $type $arc $figure]
            set arc ""
        }
    }
    if {[llength $arcs] == 0} {
        error "no arc in the report_dcalc text"
    }
    return $arcs
}

# The worst pairing of each latch, with the lines to print and the latches
# that fail. Each entry of figures is a dict: gate, clock_pin, clock, edge,
# gate_latency, clock_latency, precharge, hold (ns). A latch may appear
# more than once, for several domino cells or clock edges.
proc kolm_interface::judge {figures} {
    set keys {gate clock_pin clock edge gate_latency clock_latency precharge hold}
    set worst [dict create]
    foreach entry $figures {
        foreach key $keys {
            if {![dict exists $entry $key]} {
                error "a latch entry has no $key: $entry"
            }
        }
        foreach key {gate_latency clock_latency precharge hold} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "$key of [dict get $entry gate] is not a number: [dict get $entry $key]"
            }
        }
        dict with entry {
            set bound [expr {$precharge - $hold}]
            set skew [expr {$gate_latency - $clock_latency}]
        }
        dict set entry margin [expr {$bound - $skew}]
        set gate [dict get $entry gate]
        if {![dict exists $worst $gate] || [dict get $entry margin] < [dict get $worst $gate margin]} {
            dict set worst $gate $entry
        }
    }

    set lines {}
    set failures {}
    dict for {gate entry} $worst {
        dict with entry {
            lappend lines [format "latch %s at %.3f ns, domino %s at %.3f ns after %s %s: precharge %.3f ns, hold %.3f ns, margin %+.3f ns" \
                $gate $gate_latency $clock_pin $clock_latency $clock $edge $precharge $hold $margin]
            if {$margin <= 0} {
                lappend failures [format "%s closes %.3f ns after %s falls, past its precharge delay of %.3f ns less the latch's hold of %.3f ns" \
                    $gate [expr {$gate_latency - $clock_latency}] $clock_pin $precharge $hold]
            }
        }
    }
    if {[llength $lines] == 0} {
        lappend lines "no latch captures a domino X"
    }
    list $lines $failures
}

# Text of an OpenSTA report command
proc kolm_interface::report {args} {
    sta::redirect_string_begin
    set status [catch {{*}$args} message options]
    set text [sta::redirect_string_end]
    if {$status} {
        return -options $options $message
    }
    return $text
}

# Latch data pins that an output pin reaches through combinational cells.
# A register or a domino cell ends the search, because its own clock
# launches whatever it drives.
proc kolm_interface::latch_inputs {output stops latch_data} {
    set found {}
    set seen [dict create]
    set queue [list $output]
    while {[llength $queue] > 0} {
        set queue [lassign $queue pin]
        foreach load [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == input"] {
            set name [get_full_name $load]
            if {[dict exists $seen $name]} {
                continue
            }
            dict set seen $name 1
            if {[dict exists $latch_data $name]} {
                lappend found $load
                continue
            }
            set cell [get_cells -of_objects $load]
            if {[dict exists $stops [get_full_name $cell]]} {
                continue
            }
            lappend queue {*}[get_pins -quiet -of_objects $cell -filter "direction == output"]
        }
    }
    return $found
}

# Latency of a pin's edge under each clock edge, from the arrivals at the
# pin and at the clock's source (dicts of arrivals), as "clock edge" to
# latency. Early takes the least arrival, late the greatest.
proc kolm_interface::latency {pin_arrivals source_arrivals pin_edge side} {
    set late [expr {$side eq "late" ? 1 : 0}]
    set found [dict create]
    dict for {tag figures} $pin_arrivals {
        set arrival [lindex $figures [expr {($pin_edge eq "fall" ? 2 : 0) + $late}]]
        if {$arrival eq ""} {
            continue
        }
        if {![dict exists $source_arrivals $tag]} {
            error "the clock source sees no $tag edge"
        }
        set edge [lindex $tag 1]
        set start [lindex [dict get $source_arrivals $tag] [expr {($edge eq "fall" ? 2 : 0) + $late}]]
        dict set found $tag [format %.4f [expr {$arrival - $start}]]
    }
    return $found
}

# The same, from OpenSTA. Every clock at the pin must have one source.
proc kolm_interface::latencies {pin pin_edge side} {
    set pin_arrivals [arrivals [report report_arrival $pin -digits 4]]
    set source_arrivals [dict create]
    foreach clock [lsort -unique [lmap tag [dict keys $pin_arrivals] {lindex $tag 0}]] {
        set sources [get_property [get_clocks $clock] sources]
        if {[llength $sources] != 1} {
            error "clock $clock has [llength $sources] source pins, where the check takes one"
        }
        set source_arrivals [dict merge $source_arrivals [arrivals [report report_arrival $sources -digits 4]]]
    }
    latency $pin_arrivals $source_arrivals $pin_edge $side
}

# The latch's hold time for a domino X that falls at precharge: the greater
# of its hold checks on a falling gate, one for each edge at D, from
# report_dcalc arcs (see dcalc). A latch without such a check closes on a
# rising gate and cannot capture a domino X.
proc kolm_interface::latch_hold {arcs gate_name data_name} {
    set holds {}
    set others {}
    foreach arc $arcs {
        lassign $arc type line figure
        if {$type ne "hold"} {
            continue
        }
        if {[string match "$gate_name v -> $data_name ?" $line]} {
            lappend holds $figure
        } else {
            lappend others $line
        }
    }
    if {[llength $holds] == 0} {
        error "no hold check on $gate_name falling (hold arcs: [join $others {, }]); a latch that captures a domino X must be open while its clock is high"
    }
    tcl::mathfunc::max {*}$holds
}

# Every domino cell with the latch data pins that its X reaches, as
# {cell pins}, from the design loaded in OpenSTA
proc kolm_interface::captures {} {
    set latch_data [dict create]
    foreach pin [all_registers -level_sensitive -data_pins] {
        dict set latch_data [get_full_name $pin] 1
    }
    set dominos [get_cells -quiet -hierarchical -filter "ref_name =~ kolm__and3_domino_*"]
    set stops [dict create]
    foreach cell [concat [all_registers -cells] $dominos] {
        dict set stops [get_full_name $cell] 1
    }

    set found {}
    foreach cell $dominos {
        set output [get_pins -of_objects $cell -filter "lib_pin_name == X"]
        set inputs [latch_inputs $output $stops $latch_data]
        if {[llength $inputs] > 0} {
            lappend found [list $cell $inputs]
        }
    }
    return $found
}

# Figures of every latch that captures a domino X, for judge, from the
# design loaded in OpenSTA with propagated clocks
proc kolm_interface::gather {} {
    set gates [dict create]
    foreach pin [all_registers -level_sensitive -clock_pins] {
        dict set gates [get_full_name [get_cells -of_objects $pin]] $pin
    }
    set figures {}
    foreach capture [captures] {
        lassign $capture cell inputs
        set clock_pin [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
        set output [get_pins -of_objects $cell -filter "lib_pin_name == X"]
        set precharge {}
        foreach arc [dcalc [report report_dcalc -min -from $clock_pin -to $output -digits 4]] {
            if {[lindex $arc 1] eq "CLK v -> X v"} {
                lappend precharge [lindex $arc 2]
            }
        }
        if {[llength $precharge] != 1} {
            error "[get_full_name $cell] has [llength $precharge] CLK fall to X fall arcs"
        }
        set clock_latencies [latencies $clock_pin fall early]

        foreach data $inputs {
            set latch [get_full_name [get_cells -of_objects $data]]
            if {![dict exists $gates $latch]} {
                error "latch $latch has no clock pin"
            }
            set gate [dict get $gates $latch]
            set gate_name [get_property $gate lib_pin_name]
            set data_name [get_property $data lib_pin_name]
            set arcs [dcalc [report report_dcalc -min -from $gate -to $data -digits 4]]
            if {[catch {latch_hold $arcs $gate_name $data_name} hold]} {
                error "latch $latch after [get_full_name $cell]: $hold"
            }
            set gate_latencies [latencies $gate fall late]
            set shared 0
            dict for {tag gate_latency} $gate_latencies {
                if {![dict exists $clock_latencies $tag]} {
                    continue
                }
                incr shared
                lappend figures [dict create gate [get_full_name $gate] data [get_full_name $data] \
                    clock_pin [get_full_name $clock_pin] output [get_full_name $output] clock [lindex $tag 0] edge [lindex $tag 1] gate_latency $gate_latency \
                    clock_latency [dict get $clock_latencies $tag] precharge [lindex $precharge 0] hold $hold]
            }
            if {$shared == 0} {
                error "[get_full_name $gate] and [get_full_name $clock_pin] fall on no common clock edge"
            }
        }
    }
    return $figures
}

# With CORNERS, estimate_parasitics writes a file a corner, and the one of
# the corner that reads our ss Liberty is taken
proc kolm_interface::parasitics_file {folder} {
    set single [file join $folder design.spef]
    if {[file exists $single]} {
        return $single
    }
    set written [lsort [glob -nocomplain -directory $folder design_*.spef]]
    if {[info exists ::env(CORNERS)]} {
        foreach corner $::env(CORNERS) {
            set variable "[string toupper $corner]_LIB_FILES"
            set path [file join $folder design_$corner.spef]
            if {[info exists ::env($variable)] && $::env(KOLM_SS_LIB) in $::env($variable) && $path in $written} {
                return $path
            }
        }
    }
    error "kolm: no parasitics of the ss corner among [llength $written] files in $folder; a design with CORNERS must read KOLM_SS_LIB at one of them"
}

# The check inside the flow, on the design that OpenROAD holds after CTS.
# Netlist, constraints and placement parasitics go to FOLDER, and OpenSTA
# reads them with the kit's ss Liberty and ours. Returns the lines printed,
# and stops naming the pins when a latch fails.
proc kolm_interface::run {folder} {
    foreach name {KOLM_KIT_SS_LIB KOLM_SS_LIB} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "kolm: no ss Liberty in $name; the flow must run with flow/kolm.mk included"
        }
    }
    file delete -force $folder
    file mkdir $folder
    write_verilog [file join $folder design.v]
    write_sdc [file join $folder design.sdc]
    estimate_parasitics -placement -spef_file [file join $folder design.spef]
    set spef [parasitics_file $folder]
    if {$spef ne [file join $folder design.spef]} {
        file copy $spef [file join $folder design.spef]
    }

    set sta sta
    if {[info exists ::env(OPENSTA_EXE)] && $::env(OPENSTA_EXE) ne ""} {
        set sta $::env(OPENSTA_EXE)
    }
    variable flow_dir
    set script [file join $flow_dir kolm_interface_sta.tcl]
    set log [file join $folder sta.log]
    set status [catch {exec env KOLM_INTERFACE=$folder KOLM_INTERFACE_DESIGN=[[ord::get_db_block] getName] \
        "KOLM_INTERFACE_LIBS=$::env(KOLM_KIT_SS_LIB) $::env(KOLM_SS_LIB)" \
        $sta -no_init -no_splash -exit $script < /dev/null > $log 2>@1}]
    set figures_path [file join $folder figures.tcl]
    if {$status || ![file exists $figures_path]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        error "kolm: the latch check at ss did not run (log $log):\n[string trim $text]"
    }
    set channel [open $figures_path r]
    set record [read $channel]
    close $channel
    if {[llength $record] != 2 || [lindex $record 0] ne "figures"} {
        error "kolm: $figures_path is not a figures record"
    }
    lassign [judge [lindex $record 1]] lines failures
    foreach line $lines {
        puts "post_cts: $line (ss)"
    }
    if {[llength $failures] > 0} {
        error "kolm: a latch that captures a domino X closes too late at ss:\n  [join $failures "\n  "]"
    }
    return $lines
}
