# Characterisation of the kolm cells with ngspice, and the Liberty it writes
#
#   tclsh scripts/char/characterise.tcl list
#   tclsh scripts/char/characterise.tcl run CORNER CELL RUN FOLDER ?STEP_PS?
#   tclsh scripts/char/characterise.tcl liberty CORNER CHAR_FOLDER OUTPUT
#   tclsh scripts/char/characterise.tcl verilog CHAR_FOLDER CELL OUTPUT
#
# "list" prints every run as CORNER CELL RUN. "run" writes FOLDER/run.sp for
# one arc (or the cell's pins or leakage), runs ngspice there and writes the
# checked results to FOLDER/result.tcl, with the largest time step given or
# 5 ps. "liberty" reads the results of one
# corner and writes the library, "verilog" a cell's model with specify delays
# from the tt results. Each step exits 1 on any error.

package require Tcl 8.6

set char_dir [file dirname [file normalize [info script]]]
source [file join $char_dir .. bench run_deck.tcl]
source [file join $char_dir .. bench figures.tcl]

namespace eval char {
    variable project_root [file dirname [file dirname $::char_dir]]

    # Grid of every table: input transition (ns) and output load (pF)
    variable slews {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}
    variable loads {0.0005 0.00120914 0.00292402 0.00707107 0.0170998 0.0413519 0.1}

    # Pin capacitance is taken at this input transition (ns)
    variable capacitance_slew 0.1224745

    # Measured edge, end of window and largest time step. Decks integrate
    # with gear: trapezoidal steps of 5 ps left the supply charge of fast
    # edges up to 36 % off a 1 ps run, and gear keeps it within 0.1 % with
    # delays within 0.8 ps. The cross-check reruns one arc at 1 ps.
    variable edge_ns 3.0
    variable end_ns 10.0
    variable step_ps 5

    # Edges that set a cell up before the measured one: 50 ps from 20 % to 80 %
    variable setup_ramp_ns 0.0833

    variable corner_names {tt kolm__tt_025C_1v80 ss kolm__ss_100C_1v60}

    # Timing checks of the domino data pins against CLK: the Liberty type and
    # the constrained edge. A footed input falls before CLK rises and rises
    # after CLK falls; a footless input rises after CLK rises and falls
    # before CLK falls.
    variable constraints {
        footed   {setup {setup_rising fall} hold {hold_falling rise}}
        footless {setup {setup_falling fall} hold {hold_rising rise}}
    }

    # Constraint grid (ns), the same for the input's and CLK's transition,
    # the load on X (pF), and the bisection: first bracket half-width and
    # the neighbouring point's (ns), resolution (ps) and most runs a point
    variable constraint_slews {0.01 0.1224745 1.5}
    variable constraint_load 0.0005
    variable first_seed_ns 0
    variable first_bracket_ns 0.5
    variable next_bracket_ns 0.016
    variable resolution_ps 1
    variable most_tries 30

    variable cells {
        kolm__and3_domino_keeper_1          footed
        kolm__and3_domino_inner_precharge_1 footed
        kolm__and3_domino_footless_1        footless
        kolm__and3_static_1                 static
        kolm__domino_pclk_1                 clock
    }

    # Timing arcs of each kind: input pin, its edge, the output's edge, and
    # the output where it is not X. A footless cell has no CLK rise arc,
    # because its inputs must be low while CLK is low, and no domino cell has
    # a data fall arc.
    variable arcs {
        footed {
            clk_rise {CLK rise rise} clk_fall {CLK fall fall}
            a_rise {A rise rise} b_rise {B rise rise} c_rise {C rise rise}
        }
        footless {
            clk_fall {CLK fall fall}
            a_rise {A rise rise} b_rise {B rise rise} c_rise {C rise rise}
        }
        static {
            a_rise {A rise rise} a_fall {A fall fall} b_rise {B rise rise}
            b_fall {B fall fall} c_rise {C rise rise} c_fall {C fall fall}
        }
        clock {
            clkd_rise {CLK rise rise CLKD} clkd_fall {CLK fall fall CLKD}
            pclk_rise {CLK rise rise PCLK} pclk_fall {CLK fall fall PCLK}
        }
    }
}

proc char::kind {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell $cell"
    }
    dict get $cells $cell
}

proc char::inputs {cell} {
    switch -- [kind $cell] {
        static {return {A B C}}
        clock {return {CLK}}
    }
    return {A B C CLK}
}

proc char::outputs {cell} {
    if {[kind $cell] eq "clock"} {
        return {CLKD PCLK}
    }
    return {X}
}

proc char::ports {cell} {
    concat [inputs $cell] {VGND VNB VPB VPWR} [outputs $cell]
}

# A domino cell's CLK stops the clock, as a flop's does
proc char::domino {cell} {
    expr {[kind $cell] in {footed footless}}
}

proc char::arc {cell name} {
    variable arcs
    set table [dict get $arcs [kind $cell]]
    if {![dict exists $table $name]} {
        error "cell $cell has no arc $name"
    }
    lassign [dict get $table $name] pin input_edge output_edge output
    if {$output eq ""} {
        set output X
    }
    dict create pin $pin input_edge $input_edge output_edge $output_edge output $output
}

# Constraint runs of a domino cell, one for each data pin and check
proc char::constraint_runs {cell} {
    if {![domino $cell]} {
        return {}
    }
    set names {}
    foreach pin {A B C} {
        foreach check {setup hold} {
            lappend names "[string tolower $pin]_$check"
        }
    }
    return $names
}

# The pin, Liberty type, constrained edge and check of a constraint run
proc char::constraint {cell name} {
    variable constraints
    if {$name ni [constraint_runs $cell]} {
        error "cell $cell has no constraint $name"
    }
    lassign [split $name _] pin check
    lassign [dict get $constraints [kind $cell] $check] type edge
    list [string toupper $pin] $type $edge $check
}

# Every run of a corner and cell: its arcs, its constraints, then pins and
# leakage
proc char::runs {cell} {
    variable arcs
    concat [dict keys [dict get $arcs [kind $cell]]] [constraint_runs $cell] {pins leakage}
}

proc char::corner {name} {
    if {![dict exists $run_deck::corners $name]} {
        error "unknown corner $name"
    }
    dict get $run_deck::corners $name
}

# Numbers written into a deck
proc char::ns {value} {
    return "[format %.6g $value]n"
}

proc char::header {corner cell title} {
    variable project_root
    set settings [corner $corner]
    set netlist [file join $project_root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist"
    }
    set vdd [dict get $settings vdd]
    return [join [list \
        "kolm characterisation: $cell $title at $corner" \
        "* written by scripts/char/characterise.tcl" \
        ".lib [file join [run_deck::pdk_root] sky130A libs.tech combined sky130.lib.spice] [dict get $settings section]" \
        ".temp [dict get $settings temp]" \
        ".option method=gear" \
        ".include $netlist" \
        ".param vdd=$vdd slew=1e-11 load=5e-16" \
        ".param ramp=\{slew/0.6\}" \
        "Vpwr vpwr 0 \{vdd\}" \
        "Xdut [string map {vgnd 0 vnb 0 vpb vpwr} [string tolower [ports $cell]]] $cell" \
        ""] \n]
}

# Source lines of an arc. Pins hold their side state from the start, set-up
# edges come before the measured one at edge_ns, which takes {ramp}.
proc char::arc_sources {cell name} {
    variable edge_ns
    variable setup_ramp_ns
    set arc [arc $cell $name]
    set pin [dict get $arc pin]
    set kind [kind $cell]
    set edge [ns $edge_ns]
    set ramp_end "\{[format %.6g $edge_ns]n+ramp\}"

    set measured [dict create \
        rise "pwl(0 0 $edge 0 $ramp_end \{vdd\})" \
        fall "pwl(0 \{vdd\} $edge \{vdd\} $ramp_end 0)"]
    set clock_up "pwl(0 0 0.5n 0 [ns [expr {0.5 + $setup_ramp_ns}]] \{vdd\})"
    set inputs_up "pwl(0 0 0.8n 0 [ns [expr {0.8 + $setup_ramp_ns}]] \{vdd\})"

    set sources {}
    foreach input [inputs $cell] {
        if {$input eq $pin} {
            # a falling pin is high from the operating point, where X has
            # settled high in a CLK fall arc
            set wave [dict get $measured [dict get $arc input_edge]]
        } elseif {$input eq "CLK"} {
            set wave $clock_up
        } elseif {$kind eq "footless" && $pin eq "CLK"} {
            # inputs fall before CLK does, and X stays high
            set wave "pwl(0 \{vdd\} 1.3n \{vdd\} [ns [expr {1.3 + $setup_ramp_ns}]] 0)"
        } elseif {$kind eq "footless"} {
            set wave $inputs_up
        } else {
            set wave "dc \{vdd\}"
        }
        lappend sources "V[string tolower $input] [string tolower $input] 0 $wave"
    }
    return $sources
}

proc char::arc_deck {corner cell name} {
    variable slews
    variable loads
    variable edge_ns
    variable end_ns
    variable step_ps
    set arc [arc $cell $name]
    set vdd [dict get [corner $corner] vdd]
    set pin [string tolower [dict get $arc pin]]
    set in_edge [dict get $arc input_edge]
    set out_edge [dict get $arc output_edge]
    set out [string tolower [dict get $arc output]]
    set after [ns [expr {$edge_ns - 0.001}]]
    set half [expr {0.5 * $vdd}]
    if {$out_edge eq "rise"} {
        set first [expr {0.2 * $vdd}]
        set second [expr {0.8 * $vdd}]
        set load_energy "\$load * [expr {$vdd * $vdd}]"
    } else {
        set first [expr {0.8 * $vdd}]
        set second [expr {0.2 * $vdd}]
        set load_energy 0
    }
    set duration [expr {($end_ns - $edge_ns) * 1e-9}]

    set lines [list [header $corner $cell $name]]
    lappend lines {*}[arc_sources $cell $name]
    lappend lines "Cload $out 0 \{load\}" "" ".control" "set num_threads=1"
    lappend lines "foreach slew [lmap value $slews {format %.7ge-9 $value}]"
    lappend lines "  foreach load [lmap value $loads {format %.7ge-12 $value}]"
    lappend lines \
        "    alterparam slew=\$slew" \
        "    alterparam load=\$load" \
        "    reset" \
        "    tran 1p [ns $end_ns] 0 ${step_ps}p" \
        "    meas tran t_in when v($pin)=$half $in_edge=1 td=$after" \
        "    meas tran t_out when v($out)=$half $out_edge=1 td=$after" \
        "    meas tran t_first when v($out)=$first $out_edge=1 td=$after" \
        "    meas tran t_second when v($out)=$second $out_edge=1 td=$after" \
        "    meas tran q_supply integ i(vpwr) from=[ns $edge_ns] to=[ns $end_ns]" \
        "    meas tran i_end find i(vpwr) at=[ns $end_ns]" \
        "    let delay = t_out - t_in" \
        "    let transition = t_second - t_first" \
        "    let energy = -$vdd * q_supply + $vdd * i_end * $duration - $load_energy" \
        "    echo point \$slew \$load \$&delay \$&transition \$&energy" \
        "  end" \
        "end" \
        ".endc" \
        ".end"
    join $lines \n
}

# Each input toggles alone, up at 1 ns and down at 5 ns, in a legal side
# state that leaves X unchanged. Domino inputs move in precharge, except a
# footless cell's, which rise and fall while CLK is high.
proc char::side_state {cell pin} {
    set state {}
    foreach input [inputs $cell] {
        if {$input eq $pin} {
            continue
        }
        set level 0
        if {$input eq "CLK" && [kind $cell] eq "footless"} {
            set level 1
        }
        dict set state $input $level
    }
    return $state
}

proc char::pins_deck {corner cell} {
    variable slews
    variable step_ps
    set vdd [dict get [corner $corner] vdd]
    set lines [list [header $corner $cell pins]]
    foreach input [inputs $cell] {
        set name [string tolower $input]
        lappend lines ".param low_$name=0 high_$name=0"
        lappend lines "V$name $name 0 pwl(0 0 0.3n 0 0.3833n \{low_$name\} 1n \{low_$name\} \{1n+ramp\} \{high_$name\} 5n \{high_$name\} \{5n+ramp\} \{low_$name\})"
    }
    lappend lines "" ".control" "set num_threads=1"
    foreach input [inputs $cell] {
        set state [side_state $cell $input]
        foreach other [inputs $cell] {
            set name [string tolower $other]
            if {$other eq $input} {
                lappend lines "alterparam low_$name=0" "alterparam high_$name=$vdd"
            } else {
                set level [expr {[dict get $state $other] * $vdd}]
                lappend lines "alterparam low_$name=$level" "alterparam high_$name=$level"
            }
        }
        set name [string tolower $input]
        lappend lines \
            "foreach slew [lmap value $slews {format %.7ge-9 $value}]" \
            "  alterparam slew=\$slew" \
            "  reset" \
            "  tran 1p 9n 0 ${step_ps}p" \
            "  meas tran q_rise integ i(vpwr) from=1n to=5n" \
            "  meas tran q_fall integ i(vpwr) from=5n to=9n" \
            "  meas tran i_high find i(vpwr) at=4.9n" \
            "  meas tran i_low find i(vpwr) at=9n" \
            "  meas tran q_pin_rise integ i(v$name) from=1n to=5n" \
            "  meas tran q_pin_fall integ i(v$name) from=5n to=9n" \
            "  let rise_energy = -$vdd * q_rise + $vdd * i_high * 4e-9" \
            "  let fall_energy = -$vdd * q_fall + $vdd * i_low * 4e-9" \
            "  let rise_capacitance = -q_pin_rise / $vdd" \
            "  let fall_capacitance = q_pin_fall / $vdd" \
            "  echo pin $input \$slew \$&rise_energy \$&fall_energy \$&rise_capacitance \$&fall_capacitance" \
            "end"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Input states the cell allows: a footless cell's inputs are all low while
# CLK is low
proc char::leakage_states {cell} {
    set inputs [inputs $cell]
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        foreach input $inputs bit [lreverse [split [format %0${count}b $code] ""]] {
            dict set state $input $bit
        }
        if {[kind $cell] eq "footless" && ![dict get $state CLK]
                && ([dict get $state A] || [dict get $state B] || [dict get $state C])} {
            continue
        }
        lappend states $state
    }
    return $states
}

proc char::when {state} {
    join [lmap {input level} $state {expr {$level ? $input : "!$input"}}] &
}

# Leakage is the operating point of each state. Floating inner nodes were
# still drawing about 10 nW 5 ns into a transient, so the operating point
# stands for a cell left in the state. dyn starts high, as after a precharge, and stays so unless
# the stack conducts.
proc char::leakage_deck {corner cell} {
    set vdd [dict get [corner $corner] vdd]
    set lines [list [header $corner $cell leakage]]
    foreach input [inputs $cell] {
        set name [string tolower $input]
        lappend lines ".param level_$name=0" "V$name $name 0 dc \{level_$name\}"
    }
    if {[domino $cell]} {
        lappend lines ".nodeset v(xdut.dyn)=$vdd"
    }
    lappend lines "" ".control" "set num_threads=1"
    set index 0
    foreach state [leakage_states $cell] {
        incr index
        dict for {input level} $state {
            lappend lines "alterparam level_[string tolower $input]=[expr {$level * $vdd}]"
        }
        lappend lines \
            "reset" \
            "op" \
            "let leakage = -$vdd * i(vpwr)" \
            "echo state $index \$&leakage"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# The grid points of a constraint table in the order they are run, each
# next to the one before, so that each bisection starts from its neighbour
proc char::constraint_order {} {
    variable constraint_slews
    set count [llength $constraint_slews]
    set order {}
    for {set row 0} {$row < $count} {incr row} {
        set columns {}
        for {set column 0} {$column < $count} {incr column} {
            lappend columns $column
        }
        if {$row % 2} {
            set columns [lreverse $columns]
        }
        foreach column $columns {
            lappend order $row $column
        }
    }
    return $order
}

# Sources of a constraint deck. CLK's measured edge is at t0 (50 %), the
# pin's at t0 less the value for a setup and t0 plus it for a hold. Set-up
# edges are over by 0.6 ns.
proc char::constraint_sources {cell name} {
    lassign [constraint $cell $name] pin type edge check
    set kind [kind $cell]
    set centre [expr {$check eq "setup" ? "t0-offset" : "t0+offset"}]
    set pin_start "\{$centre-ramp/2\}"
    set pin_end "\{$centre+ramp/2\}"
    set clock_start "\{t0-cramp/2\}"
    set clock_end "\{t0+cramp/2\}"
    set early_up "0.2n 0 0.2833n \{vdd\}"

    switch -- $kind/$check {
        footed/setup {
            set clock "pwl(0 0 $clock_start 0 $clock_end \{vdd\})"
            set wave "pwl(0 \{vdd\} $pin_start \{vdd\} $pin_end 0)"
            set side "dc \{vdd\}"
        }
        footed/hold {
            set clock "pwl(0 0 $early_up $clock_start \{vdd\} $clock_end 0)"
            set wave "pwl(0 0 $pin_start 0 $pin_end \{vdd\})"
            set side "dc \{vdd\}"
        }
        footless/hold {
            set clock "pwl(0 0 $clock_start 0 $clock_end \{vdd\})"
            set wave "pwl(0 0 $pin_start 0 $pin_end \{vdd\})"
            set side "dc \{vdd\}"
        }
        footless/setup {
            set clock "pwl(0 0 $early_up $clock_start \{vdd\} $clock_end 0)"
            set wave "pwl(0 0 0.4n 0 0.4833n \{vdd\} $pin_start \{vdd\} $pin_end 0)"
            set side "pwl(0 0 0.4n 0 0.4833n \{vdd\})"
        }
    }
    set sources {}
    foreach input [inputs $cell] {
        if {$input eq $pin} {
            set source $wave
        } elseif {$input eq "CLK"} {
            set source $clock
        } else {
            set source $side
        }
        lappend sources "V[string tolower $input] [string tolower $input] 0 $source"
    }
    return $sources
}

# Control lines that run the cell at the value offset and set ok to 1 when
# X is right. A footed cell's X must stay within 10 % of ground throughout,
# a footless cell's until CLK is half way up after an early rise. After a
# late fall a footless X must be down to 10 % of its swing within 10 % more
# time after CLK than with the input long low (tref).
proc char::constraint_try {cell check vdd} {
    variable step_ps
    set low [expr {0.1 * $vdd}]
    set start [expr {$check eq "setup" ? "+ offset" : "- offset"}]
    set centre [expr {$check eq "setup" ? "- offset" : "+ offset"}]
    set lines [list \
        "let t0 = 0.8e-9 + cramp_v / 2" \
        "if t0 lt 0.8e-9 $start + ramp_v / 2" \
        "  let t0 = 0.8e-9 $start + ramp_v / 2" \
        "end" \
        "alterparam offset=\$&offset" \
        "alterparam t0=\$&t0" \
        "reset"]
    switch -- [kind $cell]/$check {
        footless/hold {
            lappend lines \
                "tran 1p \$&t0 0 ${step_ps}p" \
                "meas tran xmax max v(x) from=0 to=\$&t0" \
                "let ok = xmax lt $low"
        }
        footless/setup {
            lappend lines \
                "let tjudge = t0 + 1.1 * (tref_v - tref_t0)" \
                "let tend = tjudge + 10e-12" \
                "tran 1p \$&tend 0 ${step_ps}p" \
                "meas tran xjudge find v(x) at=\$&tjudge" \
                "let ok = xjudge lt $low"
        }
        default {
            lappend lines \
                "let tend = t0 + cramp_v / 2 + 1e-9" \
                "if tend lt t0 $centre + ramp_v / 2 + 1e-9" \
                "  let tend = t0 $centre + ramp_v / 2 + 1e-9" \
                "end" \
                "tran 1p \$&tend 0 ${step_ps}p" \
                "meas tran xmax max v(x) from=0 to=\$&tend" \
                "let ok = xmax lt $low"
        }
    }
    return $lines
}

# One deck bisects the value at every grid point, in the order of
# constraint_order, from a bracket around the neighbouring point's value
# that widens until X is right at its top and wrong at its bottom. Each
# point prints "constraint SLEW CLOCK_SLEW VALUE BELOW TRIES", VALUE being
# the least value tried at which X was right and BELOW the greatest at
# which it was wrong.
proc char::constraint_deck {corner cell name} {
    variable constraint_slews
    variable constraint_load
    variable first_seed_ns
    variable first_bracket_ns
    variable next_bracket_ns
    variable resolution_ps
    variable most_tries
    lassign [constraint $cell $name] pin type edge check
    set vdd [dict get [corner $corner] vdd]
    set low [expr {0.1 * $vdd}]

    set lines [list [header $corner $cell $name]]
    lappend lines ".param cslew=1e-11 offset=0 t0=1e-9" ".param cramp=\{cslew/0.6\}"
    lappend lines {*}[constraint_sources $cell $name]
    lappend lines "Cload x 0 [format %.7ge-12 $constraint_load]" "" ".control" "set num_threads=1"
    # vectors made before the first run live on through every later one
    foreach vector {offset t0 tend tjudge tref_v tref_t0 high low step high_known low_known tries
            slew_v cslew_v ramp_v cramp_v} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let seed = [format %g [expr {$first_seed_ns * 1e-9}]]" "let width = [format %g [expr {$first_bracket_ns * 1e-9}]]"
    foreach {row column} [constraint_order] {
        set slew [format %.7ge-9 [lindex $constraint_slews $row]]
        set clock_slew [format %.7ge-9 [lindex $constraint_slews $column]]
        lappend lines "" "* point $row $column" \
            "let slew_v = $slew" "let cslew_v = $clock_slew" \
            "let ramp_v = slew_v / 0.6" "let cramp_v = cslew_v / 0.6" \
            "alterparam slew=$slew" "alterparam cslew=$clock_slew"
        if {[kind $cell] eq "footless" && $check eq "setup"} {
            # the input long low before CLK falls
            lappend lines \
                "let offset = cramp_v / 2 + ramp_v / 2 + 0.2e-9" \
                "let t0 = 0.8e-9 + offset + ramp_v / 2" \
                "alterparam offset=\$&offset" "alterparam t0=\$&t0" "reset" \
                "let tend = t0 + cramp_v / 2 + 2e-9" \
                "tran 1p \$&tend 0 ${::char::step_ps}p" \
                "meas tran tref when v(x)=$low fall=1 td=\$&t0" \
                "let tref_v = tref" "let tref_t0 = t0"
        }
        lappend lines \
            "let high = seed + width" "let low = seed - width" "let step = width" \
            "let high_known = 0" "let low_known = 0" "let tries = 0" \
            "while tries lt $most_tries" \
            "  if high_known eq 0" \
            "    let offset = high" \
            "  else" \
            "    if low_known eq 0" \
            "      let offset = low" \
            "    else" \
            "      let offset = (high + low) / 2" \
            "    end" \
            "  end"
        foreach line [constraint_try $cell $check $vdd] {
            lappend lines "  $line"
        }
        lappend lines \
            "  let tries = tries + 1" \
            "  echo try \$&offset \$&ok" \
            "  if high_known eq 0" \
            "    if ok eq 1" \
            "      let high_known = 1" \
            "    else" \
            "      let low = high" "      let low_known = 1" \
            "      let step = 2 * step" "      let high = high + step" \
            "    end" \
            "  else" \
            "    if low_known eq 0" \
            "      if ok eq 1" \
            "        let high = low" \
            "        let step = 2 * step" "        let low = low - step" \
            "      else" \
            "        let low_known = 1" \
            "      end" \
            "    else" \
            "      if ok eq 1" \
            "        let high = offset" \
            "      else" \
            "        let low = offset" \
            "      end" \
            "    end" \
            "  end" \
            "  if (high_known eq 1) and (low_known eq 1) and (high - low le [format %g [expr {$resolution_ps * 1.001e-12}]])" \
            "    break" \
            "  end" \
            "end" \
            "echo constraint $slew $clock_slew \$&high \$&low \$&tries" \
            "let seed = high" "let width = [format %g [expr {$next_bracket_ns * 1e-9}]]"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc char::deck {corner cell name} {
    switch -- $name {
        pins {return [pins_deck $corner $cell]}
        leakage {return [leakage_deck $corner $cell]}
        default {
            if {$name in [constraint_runs $cell]} {
                return [constraint_deck $corner $cell $name]
            }
            return [arc_deck $corner $cell $name]
        }
    }
}

# Results
proc char::number {text where} {
    if {[catch {figures::spice_number $text} value]} {
        error "$where: \"$text\" is not a number"
    }
    return $value
}

proc char::same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

# Lines of an ngspice log that start with a word, each split into words.
# An error or a failed measure anywhere in the log stops the run.
proc char::log_lines {log word count} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*failed!*" $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[lindex [split $line] 0] ne $word} {
            continue
        }
        if {[llength $line] != $count} {
            error "unparsed line: $line"
        }
        lappend found [lrange $line 1 end]
    }
    return $found
}

# Arc points: one line "point SLEW LOAD DELAY TRANSITION ENERGY" for each grid
# point in grid order, each echoing the slew and load it was run at. Returns
# a list of {delay transition energy} in ns and pJ, slew-major.
proc char::read_points {log} {
    variable slews
    variable loads
    set points [log_lines $log point 6]
    set expected [expr {[llength $slews] * [llength $loads]}]
    if {[llength $points] != $expected} {
        error "[llength $points] points where the grid has $expected"
    }
    set results {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            lassign [lindex $points $index] run_slew run_load delay transition energy
            incr index
            set where "point $index"
            if {![same [number $run_slew $where] [expr {$slew * 1e-9}]]
                    || ![same [number $run_load $where] [expr {$load * 1e-12}]]} {
                error "$where was run at $run_slew and $run_load, not at $slew ns and $load pF"
            }
            set delay [expr {[number $delay $where] * 1e9}]
            set transition [expr {[number $transition $where] * 1e9}]
            set energy [expr {[number $energy $where] * 1e12}]
            if {$delay <= 0 || $transition <= 0} {
                error "$where: delay $delay ns and transition $transition ns must be positive"
            }
            lappend results [list $delay $transition $energy]
        }
    }
    return $results
}

# Pin lines "pin NAME SLEW RISE_ENERGY FALL_ENERGY RISE_CAP FALL_CAP": a dict
# of pin to a list of {rise_energy fall_energy rise_cap fall_cap} by slew,
# in pJ and pF.
proc char::read_pins {log pins} {
    variable slews
    set found {}
    foreach words [log_lines $log pin 7] {
        dict lappend found [lindex $words 0] [lrange $words 1 end]
    }
    set results {}
    foreach pin $pins {
        if {![dict exists $found $pin] || [llength [dict get $found $pin]] != [llength $slews]} {
            error "pin $pin does not have one line for each of the [llength $slews] slews"
        }
        set rows {}
        foreach slew $slews values [dict get $found $pin] {
            lassign $values run_slew rise_energy fall_energy rise_cap fall_cap
            set where "pin $pin at $slew ns"
            if {![same [number $run_slew $where] [expr {$slew * 1e-9}]]} {
                error "$where was run at $run_slew"
            }
            set rise_cap [expr {[number $rise_cap $where] * 1e12}]
            set fall_cap [expr {[number $fall_cap $where] * 1e12}]
            if {$rise_cap <= 0 || $fall_cap <= 0} {
                error "$where: capacitance must be positive"
            }
            lappend rows [list [expr {[number $rise_energy $where] * 1e12}] \
                [expr {[number $fall_energy $where] * 1e12}] $rise_cap $fall_cap]
        }
        dict set results $pin $rows
    }
    if {[dict size $found] != [llength $pins]} {
        error "pins [dict keys $found] where the cell has $pins"
    }
    return $results
}

# State lines "state INDEX POWER", numbered from 1 in the order of
# leakage_states: a dict of when to leakage power in nW
proc char::read_leakage {log states} {
    set found {}
    foreach words [log_lines $log state 3] {
        lassign $words index value
        if {![string is integer -strict $index] || $index < 1 || $index > [llength $states]} {
            error "unparsed line: state $words"
        }
        set when [when [lindex $states $index-1]]
        if {[dict exists $found $when]} {
            error "state $when twice"
        }
        dict set found $when [expr {[number $value "state $when"] * 1e9}]
    }
    foreach state $states {
        if {![dict exists $found [when $state]]} {
            error "no leakage for state [when $state]"
        }
    }
    return $found
}

# Constraint lines "constraint SLEW CLOCK_SLEW VALUE BELOW TRIES", one for
# each grid point in the order of constraint_order. Returns the values in
# ns, a row for each input transition, with every point bracketed to the
# resolution. Each value is moved one resolution step to the safe side,
# because another deck's time points can move the edge of a working X by
# most of a picosecond.
proc char::read_constraint {log} {
    variable constraint_slews
    variable resolution_ps
    variable most_tries
    set lines [log_lines $log constraint 6]
    set order [constraint_order]
    if {[llength $lines] != [llength $order] / 2} {
        error "[llength $lines] constraint points where the grid has [expr {[llength $order] / 2}]"
    }
    set values {}
    foreach words $lines {row column} $order {
        lassign $words run_slew run_clock_slew value below tries
        set slew [lindex $constraint_slews $row]
        set clock_slew [lindex $constraint_slews $column]
        set where "constraint point at $slew ns and CLK $clock_slew ns"
        if {![same [number $run_slew $where] [expr {$slew * 1e-9}]]
                || ![same [number $run_clock_slew $where] [expr {$clock_slew * 1e-9}]]} {
            error "$where was run at $run_slew and $run_clock_slew"
        }
        set value [expr {[number $value $where] * 1e9}]
        set below [expr {[number $below $where] * 1e9}]
        set tries [number $tries $where]
        set gap [expr {($value - $below) * 1e3}]
        if {$gap <= 0 || $gap > 1.001 * $resolution_ps || $tries >= $most_tries} {
            error "$where is not bracketed: X right at $value ns, wrong at $below ns after $tries runs"
        }
        dict set values $row,$column [expr {$value + $resolution_ps * 1e-3}]
    }
    set table {}
    for {set row 0} {$row < [llength $constraint_slews]} {incr row} {
        for {set column 0} {$column < [llength $constraint_slews]} {incr column} {
            lappend table [dict get $values $row,$column]
        }
    }
    return $table
}

proc char::read_result {cell name log} {
    switch -- $name {
        pins {return [read_pins $log [inputs $cell]]}
        leakage {return [read_leakage $log [leakage_states $cell]]}
        default {
            if {$name in [constraint_runs $cell]} {
                return [read_constraint $log]
            }
            return [read_points $log]
        }
    }
}

proc char::run {corner cell name folder {step ""}} {
    variable step_ps
    if {$step ne ""} {
        if {![string is double -strict $step] || $step <= 0 || $step > 5} {
            error "a time step of $step ps is outside 0 to 5 ps"
        }
        set step_ps $step
    }
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck $corner $cell $name]
    close $channel
    set log [run_deck::run $folder]
    set result [read_result $cell $name [figures::read_input $log "ngspice log"]]
    set channel [open [file join $folder result.tcl] w]
    puts $channel [list $corner $cell $name $result]
    close $channel
    return $result
}

proc char::read_result_file {path} {
    set text [figures::read_input $path "result"]
    if {[catch {llength $text} count] || $count != 4} {
        error "$path is garbled"
    }
    return $text
}

proc char::load_result {folder corner cell name} {
    set path [file join $folder $corner $cell $name result.tcl]
    lassign [read_result_file $path] run_corner run_cell run_name result
    if {$run_corner ne $corner || $run_cell ne $cell || $run_name ne $name} {
        error "$path holds $run_corner $run_cell $run_name"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $char_dir liberty.tcl]
    set status [catch {
        switch -- [lindex $argv 0] {
            list {
                foreach corner [dict keys $run_deck::corners] {
                    foreach cell [dict keys $char::cells] {
                        foreach name [char::runs $cell] {
                            puts "$corner $cell $name"
                        }
                    }
                }
            }
            run {
                if {[llength $argv] ni {5 6}} {
                    error "usage: run CORNER CELL RUN FOLDER ?STEP_PS?"
                }
                char::run {*}[lrange $argv 1 end]
            }
            liberty {
                if {[llength $argv] != 4} {
                    error "usage: liberty CORNER CHAR_FOLDER OUTPUT"
                }
                char::write_liberty {*}[lrange $argv 1 end]
            }
            verilog {
                if {[llength $argv] != 4} {
                    error "usage: verilog CHAR_FOLDER CELL OUTPUT"
                }
                char::write_verilog {*}[lrange $argv 1 end]
            }
            default {
                error "usage: characterise.tcl list | run CORNER CELL RUN FOLDER ?STEP_PS? | liberty CORNER CHAR_FOLDER OUTPUT | verilog CHAR_FOLDER CELL OUTPUT"
            }
        }
    } message]
    if {$status} {
        puts stderr "characterise: $message"
        exit 1
    }
}
