# Liberty from the characterisation results of one corner

namespace eval char {}

proc char::liberty_number {value} {
    format %.7f $value
}

proc char::liberty_list {values} {
    return "\"[join [lmap value $values {liberty_number $value}] {, }]\""
}

# Table of one column (0 delay, 1 transition, 2 energy) from arc points,
# a row for each slew
proc char::table_rows {points column} {
    variable loads
    set rows {}
    set row {}
    foreach point $points {
        lappend row [lindex $point $column]
        if {[llength $row] == [llength $loads]} {
            lappend rows [liberty_list $row]
            set row {}
        }
    }
    return $rows
}

proc char::table {indent group template points column} {
    variable slews
    variable loads
    set pad [string repeat " " $indent]
    set rows [table_rows $points $column]
    set lines [list "$pad$group (\"$template\") \{" \
        "$pad    index_1([liberty_list $slews]);" \
        "$pad    index_2([liberty_list $loads]);" \
        "$pad    values([join $rows ", \\\n$pad        "]);" \
        "$pad\}"]
    join $lines \n
}

# Text from a group's head up to the next group of its kind, or empty
proc char::group_text {text head next} {
    set start [string first $head $text]
    if {$start < 0} {
        return ""
    }
    set end [string first $next $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    string range $text $start $end
}

# The text of one cell group of a Liberty file
proc char::cell_body {text cell} {
    set body [group_text $text "cell (\"$cell\")" "\n    cell ("]
    if {$body eq ""} {
        error "the Liberty has no cell $cell"
    }
    return $body
}

# One numeric attribute of an input pin, as the Liberty writes it (pF for
# capacitance)
proc char::pin_value {text cell pin attribute} {
    set body [cell_body $text $cell]
    set pattern [string map [list PIN $pin ATTRIBUTE $attribute] {pin \("PIN"\) \{[^\}]*?\n\s*ATTRIBUTE : ([^;]*);}]
    if {![regexp $pattern $body -> value]} {
        error "cell $cell has no $attribute for pin $pin"
    }
    set value [string trim $value]
    if {[catch {figures::spice_number $value} number]} {
        error "cell $cell gives pin $pin a $attribute of \"$value\""
    }
    return $number
}

# The values of one constraint table of an input pin, as the Liberty
# writes them (ns), a row for each input transition
proc char::constraint_values {text cell pin type} {
    set group [group_text [cell_body $text $cell] "pin (\"$pin\")" "\n        pin ("]
    if {$group eq ""} {
        error "cell $cell has no pin $pin"
    }
    set pattern [string map [list TYPE $type] {timing_type : "TYPE";\s*\w+_constraint \("\w+"\) \{[^\}]*?values\(([^)]*)\);}]
    if {![regexp $pattern $group -> text]} {
        error "cell $cell has no $type check on pin $pin"
    }
    set values {}
    foreach value [split [string map {\" "" \\ "" \n ""} $text] ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "cell $cell gives pin $pin a $type value of \"$value\""
        }
        lappend values $value
    }
    return $values
}

proc char::cell_size {cell} {
    variable project_root
    if {[kit_cell $cell]} {
        set path [file join [run_deck::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        set lef "\n[figures::read_input $path "kit LEF"]"
        set start [string first "\nMACRO $cell\n" $lef]
        set end [string first "\nEND $cell\n" $lef]
        if {$start < 0 || $end < 0} {
            error "$path has no macro $cell"
        }
        set lef [string range $lef $start $end]
    } else {
        set path lef/$cell.lef
        set lef [figures::read_input [file join $project_root $path] LEF]
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $lef -> width height]} {
        error "$path has no SIZE[expr {[kit_cell $cell] ? " for $cell" : ""}]"
    }
    list $width $height
}

proc char::function {cell} {
    switch -- [kind $cell] {
        static {return "(A&B&C)"}
        clock {return "CLK"}
    }
    return "(CLK&A&B&C)"
}

proc char::pg_pins {} {
    return {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }}
}

# The grid's input transition nearest the one pin capacitance is taken at
proc char::capacitance_index {} {
    variable slews
    variable capacitance_slew
    set best 0
    for {set index 1} {$index < [llength $slews]} {incr index} {
        if {abs([lindex $slews $index] - $capacitance_slew) < abs([lindex $slews $best] - $capacitance_slew)} {
            set best $index
        }
    }
    return $best
}

proc char::input_pin {cell pin rows {constraints {}}} {
    variable slews
    lassign [lindex $rows [capacitance_index]] - - rise_cap fall_cap
    set lines [list "        pin (\"$pin\") \{" \
        "            direction : \"input\";" \
        "            capacitance : [liberty_number [expr {($rise_cap + $fall_cap) / 2.0}]];" \
        "            rise_capacitance : [liberty_number $rise_cap];" \
        "            fall_capacitance : [liberty_number $fall_cap];" \
        "            max_transition : [liberty_number [lindex $slews end]];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";"]
    if {$pin eq "CLK" && [domino $cell]} {
        lappend lines "            clock : \"true\";"
    }
    foreach group $constraints {
        lappend lines $group
    }
    lappend lines "            internal_power () \{"
    foreach {group column} {rise_power 0 fall_power 1} {
        lappend lines "                $group (\"kolm_input_power\") \{" \
            "                    index_1([liberty_list $slews]);" \
            "                    values([liberty_list [lmap row $rows {lindex $row $column}]]);" \
            "                \}"
    }
    lappend lines "            \}" "        \}"
    join $lines \n
}

# A setup or hold check of an input against CLK, on the 3 x 3 template of
# the input's transition by CLK's, from one constraint run's values (ns)
proc char::constraint_group {type edge values} {
    variable constraint_slews
    set count [llength $constraint_slews]
    set rows {}
    for {set row 0} {$row < $count} {incr row} {
        lappend rows [liberty_list [lrange $values [expr {$row * $count}] [expr {$row * $count + $count - 1}]]]
    }
    set pad [string repeat " " 16]
    set lines [list "            timing () \{" \
        "                related_pin : \"CLK\";" \
        "                timing_type : \"$type\";" \
        "$pad${edge}_constraint (\"kolm_constraint\") \{" \
        "$pad    index_1([liberty_list $constraint_slews]);" \
        "$pad    index_2([liberty_list $constraint_slews]);" \
        "$pad    values([join $rows ", \\\n$pad        "]);" \
        "$pad\}" \
        "            \}"]
    join $lines \n
}

proc char::timing_group {pin type rise fall} {
    set lines [list "            timing () \{" "                related_pin : \"$pin\";"]
    if {![string match *_edge $type]} {
        lappend lines "                timing_sense : \"positive_unate\";"
    }
    lappend lines "                timing_type : \"$type\";"
    if {$rise ne ""} {
        lappend lines [table 16 cell_rise kolm_delay $rise 0] [table 16 rise_transition kolm_delay $rise 1]
    }
    if {$fall ne ""} {
        lappend lines [table 16 cell_fall kolm_delay $fall 0] [table 16 fall_transition kolm_delay $fall 1]
    }
    lappend lines "            \}"
    join $lines \n
}

# Timing and internal power of X for one related pin, from its rise and fall
# arcs (either may be missing). A domino CLK gives edge arcs, as a flop's
# clock does, so that the clock stops at the cell and X is data.
proc char::output_arcs {pin rise fall {edges 0}} {
    set lines {}
    if {$edges} {
        if {$rise ne ""} {
            lappend lines [timing_group $pin rising_edge $rise ""]
        }
        if {$fall ne ""} {
            lappend lines [timing_group $pin falling_edge "" $fall]
        }
    } elseif {$rise ne "" && $fall ne ""} {
        lappend lines [timing_group $pin combinational $rise $fall]
    } elseif {$rise ne ""} {
        lappend lines [timing_group $pin combinational_rise $rise ""]
    } else {
        lappend lines [timing_group $pin combinational_fall "" $fall]
    }
    lappend lines "            internal_power () \{" "                related_pin : \"$pin\";"
    if {$rise ne ""} {
        lappend lines [table 16 rise_power kolm_power $rise 2]
    }
    if {$fall ne ""} {
        lappend lines [table 16 fall_power kolm_power $fall 2]
    }
    lappend lines "            \}"
    join $lines \n
}

proc char::cell_group {folder corner cell} {
    with_cell_grid $corner $cell {
        set text [cell_text $folder $corner $cell]
    }
    return $text
}

proc char::cell_text {folder corner cell} {
    lassign [cell_size $cell] width height
    set leakage [load_result $folder $corner $cell leakage]
    set pins [load_result $folder $corner $cell pins]

    set total 0.0
    dict for {when value} $leakage {
        set total [expr {$total + $value}]
    }
    set lines [list "    cell (\"$cell\") \{" \
        "        area : [format %.4f [expr {$width * $height}]];" \
        "        dont_use : true;" \
        "        cell_leakage_power : [liberty_number [expr {$total / [dict size $leakage]}]];"]
    dict for {when value} $leakage {
        lappend lines "        leakage_power () \{" \
            "            when : \"$when\";" \
            "            value : [liberty_number $value];" \
            "        \}"
    }
    lappend lines [pg_pins]
    foreach pin [inputs $cell] {
        set groups {}
        foreach name [constraint_runs $cell] {
            lassign [constraint $cell $name] constrained type edge
            if {$constrained eq $pin} {
                lappend groups [constraint_group $type $edge [load_result $folder $corner $cell $name]]
            }
        }
        lappend lines [input_pin $cell $pin [dict get $pins $pin] $groups]
    }

    foreach output [outputs $cell] {
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[function $cell]\";" \
            "            max_capacitance : [liberty_number [lindex $char::loads end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        foreach pin [inputs $cell] {
            set edges [output_results $folder $corner $cell $pin $output]
            if {[lindex $edges 0] ne "" || [lindex $edges 1] ne ""} {
                lappend lines [output_arcs $pin {*}$edges [expr {$pin eq "CLK" && [domino $cell]}]]
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    join $lines \n
}

# The rise and fall results of the arcs from an input to an output, each
# empty where the cell has no such arc
proc char::output_results {folder corner cell pin output} {
    variable arcs
    set edges {}
    foreach edge {rise fall} {
        set found ""
        foreach name [dict keys [dict get $arcs [kind $cell]]] {
            set arc [arc $cell $name]
            if {[dict get $arc pin] eq $pin && [dict get $arc input_edge] eq $edge
                    && [dict get $arc output] eq $output} {
                set found [load_result $folder $corner $cell $name]
            }
        }
        lappend edges $found
    }
    return $edges
}

# The library of a cell set at a corner: kolm, or the kit's AND3 cells
# (kit_and3), which are only compared with the kit's own tables
proc char::write_liberty {corner folder output {set kolm}} {
    variable constraint_slews
    variable corner_names
    variable slews
    variable loads
    set settings [corner $corner]
    set name [dict get $corner_names $corner]
    set cells [cell_set $set]
    if {$set eq "kit"} {
        set name kit_and3__[string range $name [string length kolm__] end]
    }
    set longest 0
    foreach cell $cells {
        with_cell_grid $corner $cell {
            set longest [expr {max($longest, [lindex $slews end])}]
        }
    }
    set vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    set conditions "[dict get $settings section]_[format %03d $temp]C_[string map {. v} [format %.2f $vdd]]"

    set lines [list \
        "/* Generated by scripts/char/characterise.tcl from ngspice runs on the" \
        "   netlists that signoff extract writes; rebuild it, do not edit it." \
        "   Internal energy of an arc or pin is vdd times the supply charge from" \
        "   the measured edge until that charge has settled, less the final" \
        "   state's leakage power (its operating point) over the same window," \
        "   less load times vdd squared for a rising output. The charge has" \
        "   settled once the supply current less that leakage current has stayed" \
        "   below 0.1 % of the charge so far per ns (at least 2 nA) for 0.5 ns," \
        "   and the window ends where the current last fell below that. */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1;" \
        "    nom_voltage : $vdd;" \
        "    nom_temperature : $temp;" \
        "    operating_conditions (\"$conditions\") \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : $temp;" \
        "    \}" \
        "    default_operating_conditions : \"$conditions\";" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : [format %g $longest];" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VNB\", 0);" \
        "    lu_table_template (\"kolm_delay\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1([liberty_list $slews]);" \
        "        index_2([liberty_list $loads]);" \
        "    \}" \
        "    lu_table_template (\"kolm_constraint\") \{" \
        "        variable_1 : constrained_pin_transition;" \
        "        variable_2 : related_pin_transition;" \
        "        index_1([liberty_list $constraint_slews]);" \
        "        index_2([liberty_list $constraint_slews]);" \
        "    \}" \
        "    power_lut_template (\"kolm_power\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1([liberty_list $slews]);" \
        "        index_2([liberty_list $loads]);" \
        "    \}" \
        "    power_lut_template (\"kolm_input_power\") \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1([liberty_list $slews]);" \
        "    \}"]
    foreach cell $cells {
        lappend lines [cell_group $folder $corner $cell]
    }
    lappend lines "\}"

    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.part $output
}

# Verilog model with specify delays from one grid point of the tt tables,
# the one nearest the study's 50 ps and 5 fF
proc char::specify_block {folder cell} {
    variable slews
    variable loads
    set slew_index 2
    set load_index 3
    set point [expr {$slew_index * [llength $loads] + $load_index}]

    set lines [list \
        "    // Delays at tt from the Liberty tables at [format %.1f [expr {[lindex $slews $slew_index] * 1000}]] ps input transition and" \
        "    // [format %.2f [expr {[lindex $loads $load_index] * 1000}]] fF load, written by scripts/char/characterise.tcl" \
        "    specify"]
    foreach output [outputs $cell] {
        foreach pin [inputs $cell] {
            set delays {}
            foreach edge {rise fall} points [output_results $folder tt $cell $pin $output] {
                if {$points ne ""} {
                    dict set delays $edge [format %.4f [lindex $points $point 0]]
                }
            }
            if {[dict size $delays] == 2} {
                lappend lines "        ($pin => $output) = ([dict get $delays rise], [dict get $delays fall]);"
            } elseif {[dict size $delays] == 1} {
                lappend lines "        ($pin => $output) = [lindex $delays 1];"
            }
        }
    }
    set checks [timing_checks $folder $cell]
    if {$checks ne ""} {
        lappend lines $checks
    }
    lappend lines "    endspecify"
    join $lines \n
}

# Setup and hold checks of the data pins against CLK, from the middle point
# of the tt constraint tables
proc char::timing_checks {folder cell} {
    variable constraint_slews
    set names [constraint_runs $cell]
    if {[llength $names] == 0} {
        return ""
    }
    set middle [expr {[llength $constraint_slews] / 2}]
    set point [expr {$middle * [llength $constraint_slews] + $middle}]
    set slew [format %.1f [expr {[lindex $constraint_slews $middle] * 1000}]]
    set lines [list "        // Checks at tt from the constraint tables at $slew ps on the input and on CLK"]
    foreach name $names {
        lassign [constraint $cell $name] pin type edge check
        set value [format %.4f [lindex [load_result $folder tt $cell $name] $point]]
        set data "[expr {$edge eq "rise" ? "posedge" : "negedge"}] $pin"
        set clock "[expr {[string match *_rising $type] ? "posedge" : "negedge"}] CLK"
        if {$check eq "setup"} {
            lappend lines "        \$setup($data, $clock, $value);"
        } else {
            lappend lines "        \$hold($clock, $data, $value);"
        }
    }
    join $lines \n
}

proc char::write_verilog {folder cell output} {
    variable project_root
    set source [file join $project_root cells $cell $cell.v]
    set lines [split [figures::read_input $source "Verilog model"] \n]

    # an earlier block is replaced, otherwise the block goes before endmodule
    set start [lsearch -glob $lines "    // Delays at tt from the Liberty tables*"]
    if {$start >= 0} {
        set stop [lsearch -start $start -exact $lines "    endspecify"]
        if {$stop < 0} {
            error "$source has a specify block with no endspecify"
        }
        set lines [lreplace $lines $start $stop]
    } else {
        set start [lsearch -exact $lines "endmodule"]
        if {$start < 0} {
            error "$source has no endmodule"
        }
        set lines [linsert $lines $start ""]
        incr start
    }
    set lines [linsert $lines $start {*}[split [specify_block $folder $cell] \n]]

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
