# Footless chain bench from the routed block's footless tree
#
#   tclsh scripts/block/chain_bench.tcl VERILOG SPEF SDC LIBERTY... > DECK
#
# The port orders come from cells/ and from the kit's SPICE under PDK_ROOT.
# Exits 1 and writes nothing when an input is missing or cannot be read in
# full.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench figures.tcl]

namespace eval chain_bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable prefix footless_and.
    variable keeper kolm__and3_domino_keeper_1
    variable footless kolm__and3_domino_footless_1
    variable data_pins {A B C}

    # 50 ps from 20 % to 80 %, as in the cells' own benches
    variable edge_ps 83.3
    variable rise_ps 1000.0
    variable data_delay_ps 500

    # SPICE names taken, pin capacitances and port orders, for one deck
    variable claimed {}
    variable capacitances {}
    variable orders {}
}

# Liberty texts, each followed by its capacitance scale
proc chain_bench::read_libraries {paths} {
    set libraries {}
    foreach path $paths {
        set text [figures::read_input $path Liberty]
        lappend libraries $text [liberty_scale $text $path]
    }
    return $libraries
}

# SPEF

proc chain_bench::unescape {name} {
    regsub -all {\\(.)} $name {\1}
}

proc chain_bench::spef_name {token names} {
    if {[regexp {^\*([0-9]+)$} $token -> index]} {
        if {![dict exists $names $index]} {
            error "*$index is not in the name map"
        }
        return [dict get $names $index]
    }
    unescape $token
}

# A node as {net NET INDEX}, {pin INSTANCE PIN} or {port PORT}
proc chain_bench::spef_node {token names delimiter} {
    set at [string last $delimiter $token]
    while {$at > 0 && [string index $token [expr {$at - 1}]] eq "\\"} {
        set at [string last $delimiter $token [expr {$at - 2}]]
    }
    if {$at <= 0} {
        return [list port [spef_name $token $names]]
    }
    set name [spef_name [string range $token 0 [expr {$at - 1}]] $names]
    set suffix [string range $token [expr {$at + 1}] end]
    if {[string is digit -strict $suffix]} {
        return [list net $name $suffix]
    }
    list pin $name $suffix
}

proc chain_bench::spef_unit {words scales} {
    lassign $words keyword multiplier unit
    set unit [string toupper $unit]
    if {[llength $words] != 3 || ![string is double -strict $multiplier] || ![dict exists $scales $unit]} {
        error "cannot read the unit"
    }
    expr {$multiplier * [dict get $scales $unit]}
}

proc chain_bench::spef_number {word} {
    if {![string is double -strict $word]} {
        error "$word is not a number"
    }
    return $word
}

# The design's name, and each net's total capacitance (fF), connections,
# capacitors and resistors. A capacitor is {NODE FF} or {NODE NODE FF}.
proc chain_bench::parse_spef {text} {
    set header {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW
        *DIVIDER *DELIMITER *BUS_DELIMITER *T_UNIT *C_UNIT *R_UNIT *L_UNIT}
    set names {}
    set nets {}
    set design ""
    set delimiter :
    set cap_scale ""
    set res_scale ""
    set section header
    set net ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {[catch {
            switch -- $keyword {
                *NAME_MAP - *PORTS {
                    if {$net ne "" || $section ni {header *NAME_MAP *PORTS} || [llength $words] != 1} {
                        error "$keyword out of place"
                    }
                    set section $keyword
                }
                *D_NET {
                    if {$net ne "" || [llength $words] != 3} {
                        error "cannot read the net"
                    }
                    if {$cap_scale eq "" || $res_scale eq ""} {
                        error "no *C_UNIT or *R_UNIT before the first net"
                    }
                    set net [spef_name [lindex $words 1] $names]
                    if {[dict exists $nets $net]} {
                        error "net $net is given twice"
                    }
                    set total [expr {[spef_number [lindex $words 2]] * $cap_scale}]
                    set record [dict create total $total conn {} caps {} res {}]
                    set section *D_NET
                }
                *CONN - *CAP - *RES {
                    if {$net eq "" || [llength $words] != 1} {
                        error "$keyword outside a net"
                    }
                    set section $keyword
                }
                *END {
                    if {$net eq "" || [llength $words] != 1} {
                        error "*END outside a net"
                    }
                    dict set nets $net $record
                    set net ""
                    set section none
                }
                default {
                    switch -- $section {
                        header {
                            if {$keyword ni $header} {
                                error "unknown header line"
                            }
                            switch -- $keyword {
                                *DESIGN {
                                    set design [string trim [lindex $words 1] \"]
                                }
                                *DELIMITER {
                                    set delimiter [lindex $words 1]
                                }
                                *C_UNIT {
                                    set cap_scale [spef_unit $words {FF 1.0 PF 1e3 NF 1e6}]
                                }
                                *R_UNIT {
                                    set res_scale [spef_unit $words {OHM 1.0 KOHM 1e3}]
                                }
                            }
                        }
                        *NAME_MAP {
                            if {[llength $words] != 2 || ![regexp {^\*([0-9]+)$} $keyword -> index]} {
                                error "cannot read the name map entry"
                            }
                            dict set names $index [unescape [lindex $words 1]]
                        }
                        *PORTS {
                            if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                                error "cannot read the port"
                            }
                        }
                        *CONN {
                            if {$keyword ni {*P *I} || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                                error "cannot read the connection"
                            }
                            set rest [lrange $words 3 end]
                            while {[llength $rest] > 0} {
                                set key [lindex $rest 0]
                                if {![dict exists {*C 2 *L 1 *S 2 *D 1} $key]
                                        || [llength $rest] <= [set count [dict get {*C 2 *L 1 *S 2 *D 1} $key]]} {
                                    error "cannot read the connection"
                                }
                                set rest [lrange $rest [expr {$count + 1}] end]
                            }
                            set node [spef_node [lindex $words 1] $names $delimiter]
                            dict lappend record conn [list $keyword $node]
                        }
                        *CAP {
                            if {![string is digit -strict $keyword] || [llength $words] ni {3 4}} {
                                error "cannot read the capacitor"
                            }
                            set value [expr {[spef_number [lindex $words end]] * $cap_scale}]
                            set nodes [lmap token [lrange $words 1 end-1] {spef_node $token $names $delimiter}]
                            dict lappend record caps [list {*}$nodes $value]
                        }
                        *RES {
                            if {![string is digit -strict $keyword] || [llength $words] != 4} {
                                error "cannot read the resistor"
                            }
                            set value [expr {[spef_number [lindex $words end]] * $res_scale}]
                            set nodes [lmap token [lrange $words 1 2] {spef_node $token $names $delimiter}]
                            dict lappend record res [list {*}$nodes $value]
                        }
                        default {
                            error "cannot read the line"
                        }
                    }
                }
            }
        } message]} {
            error "SPEF line $number: $message: $line"
        }
    }
    if {$net ne ""} {
        error "SPEF: net $net has no *END"
    }
    if {[dict size $nets] == 0} {
        error "SPEF: no *D_NET"
    }
    list $design $nets
}

# SDC and Liberty

# Clock port to period (ns)
proc chain_bench::clocks {text} {
    set clocks {}
    foreach line [split $text \n] {
        if {![string match create_clock* [string trim $line]]} {
            continue
        }
        if {![regexp {\s-period\s+(\S+)} $line -> period]
                || ![regexp {\[get_ports\s+\{?([^\s\}\]]+)\}?\s*\]\s*$} $line -> port]
                || ![string is double -strict $period] || $period <= 0} {
            error "cannot read the clock: $line"
        }
        dict set clocks $port $period
    }
    if {[dict size $clocks] == 0} {
        error "no create_clock in the SDC"
    }
    return $clocks
}

# Index of the brace that closes the group opened at index start
proc chain_bench::group_end {text start} {
    set depth 0
    set at $start
    while {[regexp -indices -start $at {[{}]} $text brace]} {
        set at [lindex $brace 0]
        if {[string index $text $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            return $at
        }
        incr at
    }
    error "a Liberty group is not closed"
}

# The text inside the first group that the pattern opens, or "" without one
proc chain_bench::group_body {text pattern} {
    if {![regexp -indices $pattern $text match]} {
        return ""
    }
    set open [lindex $match 1]
    string range $text [expr {$open + 1}] [expr {[group_end $text $open] - 1}]
}

proc chain_bench::quote {text} {
    regsub -all {[][{}()*+?.\\^$|]} $text {\\&}
}

proc chain_bench::liberty_scale {text path} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)} $text -> multiplier unit]} {
        error "$path: no capacitive_load_unit"
    }
    expr {$multiplier * ($unit eq "pf" ? 1e3 : 1.0)}
}

# A pin's capacitance (fF), from the first Liberty file that has the cell
proc chain_bench::pin_capacitance {libraries cell pin} {
    variable capacitances
    set key [list $cell $pin]
    if {[dict exists $capacitances $key]} {
        return [dict get $capacitances $key]
    }
    foreach {text scale} $libraries {
        set body [group_body $text [format {(?:^|[\s;\{])cell\s*\(\s*"?%s"?\s*\)\s*\{} [quote $cell]]]
        if {$body eq ""} {
            continue
        }
        set pin_body [group_body $body [format {(?:^|[\s;\{])pin\s*\(\s*"?%s"?\s*\)\s*\{} [quote $pin]]]
        while {[regsub -all {\{[^{}]*\}} $pin_body {} pin_body]} {}
        if {![regexp {(?:^|[\s;])capacitance\s*:\s*([^;\s]+)\s*;} $pin_body -> value]
                || ![string is double -strict $value]} {
            error "no capacitance for pin $pin of $cell in the Liberty"
        }
        set value [expr {$value * $scale}]
        dict set capacitances $key $value
        return $value
    }
    error "no cell $cell in the Liberty files, for the capacitance of its pin $pin"
}

# Port orders

# Cell to its ports, from every .subckt line of a SPICE text
proc chain_bench::subckt_ports {text} {
    set text [regsub -all {\n\+} $text { }]
    set found {}
    foreach {-> cell ports} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)(.*)$} $text] {
        dict set found $cell [lsearch -all -inline -not [regexp -all -inline {\S+} $ports] *=*]
    }
    return $found
}

# Our cells' order from their schematics, the kit cells' from the kit's SPICE
proc chain_bench::port_order {cell kit_spice} {
    variable root
    variable orders
    if {[dict exists $orders $cell]} {
        return [dict get $orders $cell]
    }
    if {[string match kolm__* $cell]} {
        set path [file join $root cells $cell $cell.spice]
        set where cells/$cell/$cell.spice
    } else {
        set path $kit_spice
        set where $kit_spice
    }
    if {![file readable $path]} {
        error "no port order for $cell: no $where"
    }
    set ports [subckt_ports [figures::read_input $path SPICE]]
    if {![dict exists $ports $cell]} {
        error "no port order for $cell: no .subckt $cell in $where"
    }
    dict set orders $cell [dict get $ports $cell]
    dict get $ports $cell
}

# Names in the deck

# Brackets, dots and dollars would upset ngspice's vector names, so every
# run of them becomes one underscore.
proc chain_bench::spice_name {name} {
    regsub {[^A-Za-z0-9_]+$} $name {} name
    regsub -all {[^A-Za-z0-9_]+} $name _ name
    return $name
}

# ngspice folds case, so names that differ only in case are one name.
proc chain_bench::claim {kind name owner} {
    variable claimed
    set key [list $kind [string tolower $name]]
    if {[dict exists $claimed $key] && [dict get $claimed $key] ne $owner} {
        error "[dict get $claimed $key] and $owner would both be the SPICE $kind $name"
    }
    dict set claimed $key $owner
    return $name
}

proc chain_bench::node_name {node} {
    lassign $node kind name suffix
    switch -- $kind {
        net {
            set text [spice_name $name]_n$suffix
        }
        pin {
            set text [spice_name $name]_$suffix
        }
        port {
            set text [spice_name $name]
        }
    }
    claim node $text [join [lrange $node 1 end] /]
}

proc chain_bench::element_name {letter name} {
    claim element $letter[spice_name $name] "$letter $name"
}

proc chain_bench::number {value} {
    format %.9g $value
}

proc chain_bench::ns {ps} {
    return [format %.6g [expr {$ps / 1000.0}]]n
}

proc chain_bench::ns_text {ps} {
    return "[format %.6g [expr {$ps / 1000.0}]] ns"
}

# Connectivity

# 1 or 0 for a net tied to a constant, "" for any other
proc chain_bench::constant {net instances drivers} {
    if {[netlist::is_constant $net]} {
        return [string index $net end]
    }
    if {[dict exists $drivers $net] && [llength [dict get $drivers $net]] == 1} {
        lassign [lindex [dict get $drivers $net] 0] driver pin
        if {[string match sky130_fd_sc_hd__conb_* [dict get $instances $driver cell]]} {
            return [expr {$pin eq "HI"}]
        }
    }
    return ""
}

# A kit cell with an input A and one output is a buffer or an inverter.
proc chain_bench::is_buffer {instance} {
    set pins [lsort [dict keys [dict get $instance pins]]]
    expr {[string match sky130_fd_sc_hd__* [dict get $instance cell]] && ($pins eq {A X} || $pins eq {A Y})}
}

# Walk back from every CLK pin of the tree, through buffers and inverters,
# to the clock port or to an output of the tree. Gives the buffers, the nets
# on the way and the ports reached.
proc chain_bench::clock_paths {instances drivers tree clocks} {
    set buffers {}
    set nets {}
    set ports {}
    foreach name $tree {
        set pins [dict get $instances $name pins]
        if {![dict exists $pins CLK]} {
            continue
        }
        set net [dict get $pins CLK]
        if {$net eq ""} {
            error "$name/CLK is open"
        }
        set steps 0
        while {1} {
            dict set nets $net 1
            if {[dict exists $clocks $net]} {
                dict set ports $net 1
                break
            }
            if {![dict exists $drivers $net]} {
                error "clock net $net of $name has no driver and is no clock port in the SDC"
            }
            if {[llength [dict get $drivers $net]] != 1} {
                error "clock net $net of $name has [llength [dict get $drivers $net]] drivers"
            }
            lassign [lindex [dict get $drivers $net] 0] driver pin
            if {$driver in $tree} {
                break
            }
            set instance [dict get $instances $driver]
            if {![is_buffer $instance]} {
                error "clock net $net of $name is driven by $driver/$pin ([dict get $instance cell]), neither a buffer nor an inverter"
            }
            if {[incr steps] > 100} {
                error "the clock path of $name does not end"
            }
            dict set buffers $driver 1
            set net [dict get $instance pins A]
        }
    }
    list [lsort [dict keys $buffers]] [dict keys $nets] [dict keys $ports]
}

# Each footless data pin driven by a domino X, as {footless pin earlier net level}
proc chain_bench::cases {instances drivers tree} {
    variable keeper
    variable footless
    variable data_pins
    set found {}
    foreach name $tree {
        if {[dict get $instances $name cell] ne $footless} {
            continue
        }
        set pins [dict get $instances $name pins]
        foreach pin $data_pins {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                error "$name/$pin is open"
            }
            set net [dict get $pins $pin]
            if {[constant $net $instances $drivers] ne ""} {
                continue
            }
            set net_drivers {}
            if {[dict exists $drivers $net]} {
                set net_drivers [dict get $drivers $net]
            }
            lassign [lindex $net_drivers 0] earlier earlier_pin
            if {[llength $net_drivers] != 1 || $earlier ni $tree || $earlier_pin ne "X"} {
                error "$name/$pin is not driven by the X of one domino cell of the tree"
            }
            set earlier_cell [dict get $instances $earlier cell]
            if {$earlier_cell eq $keeper} {
                set level 2
            } elseif {$earlier_cell eq $footless} {
                set level 3
            } else {
                error "$name/$pin is driven by $earlier ($earlier_cell), not by a keeper or a footless cell"
            }
            lappend found [list $name $pin $earlier $net $level]
        }
    }
    return $found
}

# Every footless data pin on an earlier-stage X net, and each such net's
# load in fF: the SPEF's wire capacitance and every pin on it but its driver
proc chain_bench::earlier_loads {instances drivers tree nets libraries} {
    set pins_by_net [netlist::net_pins $instances]
    set cases [cases $instances $drivers $tree]
    set loads {}
    foreach case $cases {
        lassign $case name pin earlier net
        if {![dict exists $nets $net]} {
            error "no D_NET for net $net in the SPEF"
        }
        set load [dict get $nets $net total]
        foreach item [dict get $pins_by_net $net] {
            lassign $item other other_pin
            if {$item ne [list $earlier X]} {
                set load [expr {$load + [pin_capacitance $libraries [dict get $instances $other cell] $other_pin]}]
            }
        }
        dict set loads $net [format %.4f $load]
    }
    list $cases $loads
}

# The first case of the lowest and of the highest load, in the order given
# (footless cells by name, then A, B, C)
proc chain_bench::extremes {cases loads} {
    set lightest ""
    set heaviest ""
    foreach case $cases {
        set load [dict get $loads [lindex $case 3]]
        if {$lightest eq "" || $load < [dict get $loads [lindex $lightest 3]]} {
            set lightest $case
        }
        if {$heaviest eq "" || $load > [dict get $loads [lindex $heaviest 3]]} {
            set heaviest $case
        }
    }
    list $lightest $heaviest
}

# The deck

# The measurements, in the second evaluate and the second precharge at the
# clock port
proc chain_bench::control {port period_ps cases loads picked supplies} {
    variable rise_ps
    set evaluate_ps [expr {$rise_ps + $period_ps}]
    set precharge_ps [expr {$rise_ps + 1.5 * $period_ps}]
    set evaluate [ns $evaluate_ps]
    set precharge [ns $precharge_ps]
    set lines {}
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 1p [ns [expr {$rise_ps + 2.5 * $period_ps}]] 0 2p"
    lappend lines ""
    lappend lines "let low = 0.1 * v(vpwr)\[0\]"
    lappend lines "let half = 0.5 * v(vpwr)\[0\]"
    lappend lines "let high = 0.9 * v(vpwr)\[0\]"
    lappend lines ""
    lappend lines "* The second evaluate starts at [ns_text $evaluate_ps] and the second precharge at [ns_text $precharge_ps] at $port."
    lappend lines "* The precharge PMOS is taken as on until its clock reaches 90 %, and the stack"
    lappend lines "* as on from the first input reaching 10 %."

    set footless_index {}
    foreach case $cases {
        set name [lindex $case 0]
        if {[dict exists $footless_index $name]} {
            continue
        }
        set f f[expr {[dict size $footless_index] + 1}]
        dict set footless_index $name $f
        set clock [node_name [list pin $name CLK]]
        lappend lines "* $f: $name"
        lappend lines "meas tran ${f}_clock_rise when v($clock)=\$&high rise=1 td=$evaluate"
        lappend lines "meas tran ${f}_clock_fall when v($clock)=\$&high fall=1 td=$precharge"
    }

    set case_index {}
    foreach case $cases {
        lassign $case name pin earlier net level
        set c c[expr {[dict size $case_index] + 1}]
        dict set case_index $case $c
        set f [dict get $footless_index $name]
        set input [node_name [list pin $name $pin]]
        lappend lines "* $c: $name/$pin from $earlier on $net, level $level, [dict get $loads $net] fF"
        lappend lines "meas tran ${c}_earlier_clock_fall when v([node_name [list pin $earlier CLK]])=\$&half fall=1 td=$precharge"
        lappend lines "meas tran ${c}_input_fall_half when v($input)=\$&half fall=1 td=$precharge"
        lappend lines "meas tran ${c}_input_fall_low when v($input)=\$&low fall=1 td=$precharge"
        lappend lines "meas tran ${c}_input_rise_low when v($input)=\$&low rise=1 td=$evaluate"
        lappend lines "let ${c}_precharge_ps = 1e12 * (${c}_input_fall_half - ${c}_earlier_clock_fall)"
        lappend lines "let ${c}_fall_margin_ps = 1e12 * (${f}_clock_fall - ${c}_input_fall_low)"
        lappend lines "let ${c}_fall_margin_pct = 100 * ${c}_fall_margin_ps / ${c}_precharge_ps"
        lappend lines "let ${c}_rise_margin_ps = 1e12 * (${c}_input_rise_low - ${f}_clock_rise)"
    }

    lappend lines "* contention, the charge from a footless cell's own supply from its first input"
    lappend lines "* at 10 % to its clock at 90 %"
    dict for {name f} $footless_index {
        set first 1
        foreach case $cases {
            if {[lindex $case 0] ne $name} {
                continue
            }
            set rise [dict get $case_index $case]_input_rise_low
            if {$first} {
                lappend lines "let ${f}_first_input = $rise"
                set first 0
            } else {
                lappend lines "if $rise < ${f}_first_input" "  let ${f}_first_input = $rise" "end"
            }
        }
        lappend lines "if ${f}_first_input < ${f}_clock_rise"
        lappend lines "  meas tran ${f}_supply_charge integ i([string tolower [dict get $supplies $name]]) from=\$&${f}_first_input to=\$&${f}_clock_rise"
        lappend lines "  let ${f}_contention_fc = -1e15 * ${f}_supply_charge"
        lappend lines "else"
        lappend lines "  let ${f}_contention_fc = 0"
        lappend lines "end"
    }

    lappend lines "* figures"
    set printed {}
    foreach level {2 3} {
        lassign [dict get $picked $level] lightest heaviest
        foreach kind {lightest heaviest} case [list $lightest $heaviest] {
            lassign $case name pin earlier net
            set c [dict get $case_index $case]
            set f [dict get $footless_index $name]
            set stem level${level}_$kind
            lappend lines "* $stem is $name/$pin from $earlier on $net ($c)"
            lappend lines "let ${stem}_load_ff = [dict get $loads $net]"
            foreach figure {precharge_ps fall_margin_ps fall_margin_pct rise_margin_ps} {
                lappend lines "let ${stem}_$figure = ${c}_$figure"
            }
            lappend lines "let ${stem}_contention_fc = ${f}_contention_fc"
            foreach figure {load_ff precharge_ps fall_margin_ps fall_margin_pct rise_margin_ps contention_fc} {
                lappend printed ${stem}_$figure
            }
        }
        foreach figure {fall_margin_pct rise_margin_ps} {
            set worst level${level}_worst_$figure
            set first 1
            foreach case [lsearch -all -inline -index 4 $cases $level] {
                set value [dict get $case_index $case]_$figure
                if {$first} {
                    lappend lines "let $worst = $value"
                    set first 0
                } else {
                    lappend lines "if $value < $worst" "  let $worst = $value" "end"
                }
            }
            lappend printed $worst
        }
    }
    foreach name $printed {
        lappend lines "print $name"
    }
    lappend lines ".endc"
    return $lines
}

proc chain_bench::build {instances design nets clocks libraries kit_spice} {
    variable prefix
    variable footless
    variable data_pins
    variable edge_ps
    variable rise_ps
    variable data_delay_ps
    variable claimed {}
    variable capacitances {}
    variable orders {}

    set tree [lsort [lsearch -all -inline -glob [dict keys $instances] $prefix*]]
    if {[llength $tree] == 0} {
        error "no instance of the footless tree ($prefix*)"
    }
    set drivers [netlist::drivers $instances]
    set pins_by_net [netlist::net_pins $instances]

    lassign [clock_paths $instances $drivers $tree $clocks] buffers clock_nets ports
    if {[llength $ports] != 1} {
        error "the tree's clock pins reach [llength $ports] clock ports ([join $ports {, }]), not one"
    }
    set port [lindex $ports 0]
    set period_ps [expr {[dict get $clocks $port] * 1000.0}]
    if {$period_ps / 2 < $data_delay_ps + 2 * $edge_ps} {
        error "the clock period of [dict get $clocks $port] ns leaves no room for the data edges"
    }
    set deck_instances [concat $tree $buffers]

    # nets of the deck
    set deck_nets {}
    foreach name $deck_instances {
        dict for {pin net} [dict get $instances $name pins] {
            if {$net ne "" && [constant $net $instances $drivers] eq ""} {
                dict set deck_nets $net 1
            }
        }
    }
    foreach net $clock_nets {
        dict set deck_nets $net 1
    }
    set deck_nets [lsort [dict keys $deck_nets]]
    foreach net $deck_nets {
        if {![dict exists $nets $net]} {
            error "no D_NET for net $net in the SPEF"
        }
    }

    # data sources, where a tree data pin is driven from outside the deck
    set sources {}
    foreach net $deck_nets {
        if {$net eq $port} {
            continue
        }
        set net_drivers {}
        if {[dict exists $drivers $net]} {
            set net_drivers [dict get $drivers $net]
        }
        if {[llength $net_drivers] != 1} {
            error "net $net has [llength $net_drivers] drivers"
        }
        set driver [lindex $net_drivers 0]
        if {[lindex $driver 0] in $deck_instances} {
            continue
        }
        set data 0
        foreach item [dict get $pins_by_net $net] {
            lassign $item name pin
            if {$name in $tree && $pin in $data_pins} {
                set data 1
            }
        }
        if {!$data} {
            error "net $net is driven by [join $driver /] from outside the deck and is no data input of the tree"
        }
        dict set sources $net $driver
    }

    # earlier-stage X nets and their loads
    lassign [earlier_loads $instances $drivers $tree $nets $libraries] cases loads
    set picked {}
    foreach level {2 3} {
        set level_cases [lsearch -all -inline -index 4 $cases $level]
        if {[llength $level_cases] == 0} {
            error "no footless cell at level $level (data from [expr {$level == 2 ? "keeper" : "footless"}] cells)"
        }
        dict set picked $level [extremes $level_cases $loads]
    }

    # title and notes
    claim node vpwr supply
    claim node 0 ground
    set lines {}
    lappend lines "kolm footless chain, the footless tree of the routed block $design with its clock paths and parasitics"
    lappend lines "* Generated by scripts/block/chain_bench.tcl from the routed block $design. Do not edit by hand."
    lappend lines "* Signoff supplies the models, the corner's temperature, vdd and every cell."
    lappend lines "* The nets carry the SPEF's resistors and capacitors node for node. A coupling"
    lappend lines "* capacitor stays one between two nets of the deck and goes to ground otherwise."
    lappend lines "* Pins of cells outside the deck are capacitors to ground at their SPEF nodes,"
    lappend lines "* with the tt Liberty's pin capacitances at both corners."
    lappend lines ""

    # supplies
    lappend lines "* supplies, one for each footless cell so that its charge can be measured"
    lappend lines "[element_name V pwr] vpwr 0 {vdd}"
    set supplies {}
    foreach name $tree {
        if {[dict get $instances $name cell] eq $footless} {
            set node [node_name [list pin $name VPWR]]
            dict set supplies $name [element_name V $node]
            lappend lines "[dict get $supplies $name] $node 0 {vdd}"
        }
    }
    lappend lines ""

    # clock and data
    set fall_ps [expr {$rise_ps + $period_ps / 2}]
    set high_ps [expr {$period_ps / 2 - $edge_ps}]
    set data_rise_ps [expr {$fall_ps + $data_delay_ps}]
    set data_fall_ps [expr {$fall_ps + $period_ps + $data_delay_ps}]
    set edge [ns $edge_ps]
    lappend lines "* $port has the SDC's period of [ns_text $period_ps] and rises at [ns_text $rise_ps], with [format %g $edge_ps] ps edges from 0 to 100 %."
    lappend lines "* The data inputs rise [ns_text $data_delay_ps] after the first fall of $port and fall [ns_text $data_delay_ps] after the second."
    lappend lines "[element_name V $port] [node_name [list port $port]] 0 pulse(0 {vdd} [ns $rise_ps] $edge $edge [ns $high_ps] [ns $period_ps])"
    set waveform "pwl(0 0 [ns $data_rise_ps] 0 [ns [expr {$data_rise_ps + $edge_ps}]] {vdd} [ns $data_fall_ps] {vdd} [ns [expr {$data_fall_ps + $edge_ps}]] 0)"
    dict for {net driver} $sources {
        lappend lines "[element_name V $net] [node_name [list pin {*}$driver]] 0 $waveform"
    }
    lappend lines ""

    # instances
    foreach {title names} [list "footless tree" $tree "clock buffers and inverters from $port" $buffers] {
        if {[llength $names] == 0} {
            continue
        }
        lappend lines "* $title"
        foreach name $names {
            set cell [dict get $instances $name cell]
            set pins [dict get $instances $name pins]
            set order [port_order $cell $kit_spice]
            foreach pin [dict keys $pins] {
                if {$pin ni $order} {
                    error "$name connects pin $pin, which $cell does not have"
                }
            }
            set supply vpwr
            if {[dict exists $supplies $name]} {
                set supply [node_name [list pin $name VPWR]]
            }
            set connections {}
            foreach pin $order {
                set net ""
                if {[dict exists $pins $pin]} {
                    set net [dict get $pins $pin]
                }
                if {$pin in {VGND VNB}} {
                    lappend connections 0
                } elseif {$pin in {VPWR VPB}} {
                    lappend connections $supply
                } elseif {$net eq "" && [netlist::is_output $pin]} {
                    lappend connections [node_name [list pin $name $pin]]
                } elseif {$net eq ""} {
                    error "input $pin of $name ($cell) is open"
                } elseif {[set level [constant $net $instances $drivers]] ne ""} {
                    lappend connections [expr {$level ? "vpwr" : "0"}]
                } else {
                    lappend connections [node_name [list pin $name $pin]]
                }
            }
            lappend lines "[element_name X $name] [join $connections] $cell"
        }
        lappend lines ""
    }

    # parasitics
    set net_of {}
    dict for {net items} $pins_by_net {
        foreach item $items {
            dict set net_of $item $net
        }
    }
    set coupled {}
    set resistors 0
    set capacitors 0
    lappend lines "* parasitics"
    foreach net $deck_nets {
        set record [dict get $nets $net]
        lappend lines "* $net, [number [dict get $record total]] fF"

        # the SPEF's pins against the netlist's
        set spef_pins {}
        foreach item [dict get $record conn] {
            set node [lindex $item 1]
            if {[lindex $node 0] eq "port"} {
                if {[lindex $node 1] ne $port || $net ne $port} {
                    error "net $net reaches port [lindex $node 1], which the deck cannot load"
                }
                continue
            }
            if {[lindex $node 0] ne "pin"} {
                error "net $net: the connection [join [lrange $node 1 end] :] is no pin"
            }
            lappend spef_pins [lrange $node 1 2]
        }
        if {[lsort $spef_pins] ne [lsort [dict get $pins_by_net $net]]} {
            error "net $net connects other pins in the SPEF than in the netlist"
        }

        foreach item [dict get $record res] {
            lassign $item first second value
            lappend lines "R[incr resistors] [node_name $first] [node_name $second] [number $value]"
        }
        foreach item [dict get $record caps] {
            set value [lindex $item end]
            set nodes [lrange $item 0 end-1]
            if {$value == 0} {
                continue
            }
            if {[llength $nodes] == 1} {
                lappend lines "C[incr capacitors] [node_name [lindex $nodes 0]] 0 [number $value]f"
                continue
            }
            set own ""
            set other ""
            set other_net ""
            foreach node $nodes {
                if {[lindex $node 0] eq "pin"} {
                    if {![dict exists $net_of [lrange $node 1 2]]} {
                        error "net $net: a coupling capacitor to [join [lrange $node 1 2] /], which is on no net of the netlist"
                    }
                    set node_net [dict get $net_of [lrange $node 1 2]]
                } else {
                    set node_net [lindex $node 1]
                }
                if {$node_net eq $net && $own eq ""} {
                    set own $node
                } else {
                    set other $node
                    set other_net $node_net
                }
            }
            if {$own eq ""} {
                error "net $net: a coupling capacitor between two other nets"
            }
            if {$other_net ni $deck_nets} {
                lappend lines "C[incr capacitors] [node_name $own] 0 [number $value]f"
                continue
            }
            set key [lsort [list [node_name $own] [node_name $other]]]
            if {[dict exists $coupled $key]} {
                if {abs([dict get $coupled $key] - $value) > 1e-6 * abs($value)} {
                    error "the coupling between [join $key { and }] is [dict get $coupled $key] fF from one net and $value fF from the other"
                }
                continue
            }
            dict set coupled $key $value
            lappend lines "C[incr capacitors] [node_name $own] [node_name $other] [number $value]f"
        }
        foreach item [dict get $pins_by_net $net] {
            lassign $item name pin
            if {$name in $deck_instances || ([dict exists $sources $net] && $item eq [dict get $sources $net])} {
                continue
            }
            set node [node_name [list pin $name $pin]]
            set value [pin_capacitance $libraries [dict get $instances $name cell] $pin]
            lappend lines "[element_name C pin_$node] $node 0 [number $value]f"
        }
    }
    lappend lines ""

    lappend lines {*}[control $port $period_ps $cases $loads $picked $supplies]
    lappend lines ""
    lappend lines ".end"
    return [join $lines \n]\n
}

proc chain_bench::main {arguments} {
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh chain_bench.tcl VERILOG SPEF SDC LIBERTY..."
        return 2
    }
    set liberty_paths [lassign $arguments verilog_path spef_path sdc_path]
    if {[catch {
        set instances [netlist::read_file $verilog_path]
        lassign [parse_spef [figures::read_input $spef_path SPEF]] design nets
        set clocks [clocks [figures::read_input $sdc_path SDC]]
        set libraries [read_libraries $liberty_paths]
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit's SPICE cannot be found"
        }
        set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
        set deck [build $instances $design $nets $clocks $libraries $kit_spice]
    } message]} {
        puts stderr "chain_bench: $message"
        return 1
    }
    puts -nonewline $deck
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [chain_bench::main $argv]
}
