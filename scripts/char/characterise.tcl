# Characterisation of the kolm cells with ngspice, and the Liberty it writes
#
#   tclsh scripts/char/characterise.tcl list ?kolm|kit? | guards
#   tclsh scripts/char/characterise.tcl run CORNER CELL DECK FOLDER ?-mode fast|reference? ?-step PS? ?-points I,J?
#   tclsh scripts/char/characterise.tcl judge CORNER CELL RUN SLEW CLOCK_SLEW FOLDER OFFSET ...
#   tclsh scripts/char/characterise.tcl liberty CORNER CHAR_FOLDER OUTPUT ?kolm|kit?
#   tclsh scripts/char/characterise.tcl verilog CHAR_FOLDER CELL OUTPUT
#
# "list" prints every deck as CORNER CELL DECK, "guards" the runs that make
# crosscheck repeats in the reference mode as CORNER CELL RUNS. "run" writes FOLDER/DECK/run.sp
# for a cell's arcs (with its pins and leakage) or its checks, or for a list
# of runs joined by commas, runs ngspice there and writes each run's checked
# results to FOLDER/RUN/result.tcl. "liberty" reads the results of one corner
# (from the first of the folders in CHAR_FOLDER that holds each run) and
# writes the library, "verilog" a cell's model with specify delays from
# the tt results. "judge" tries a constraint run at fixed offsets (s) at one
# input and CLK transition (ns) and prints whether X was right at each.
# Each step exits 1 on any error.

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

    # Decks integrate with gear at a largest step of 5 ps: trapezoidal steps
    # of 5 ps left the supply charge of fast edges up to 36 % off a 1 ps run,
    # and gear keeps it within 0.1 % with delays within 0.8 ps. Larger steps
    # in a quiet tail moved delays by several ps, because measures
    # interpolate between time points. The charge tolerance is cut from
    # the default 10 fC, more than a whole edge of a small cell draws, to
    # 1e-17 C, so that the step shrinks where charge moves: at 5 ps alone the
    # static A rise's energy at its fastest point was 1.26 % off a 1 ps run.
    variable step_ps 5
    variable charge_tolerance 1e-17

    # Energy window: the supply charge has settled once the current, less
    # the final state's leakage, stays below settle_share of the charge so
    # far per ns (or settle_floor_a) for settle_span_ns
    variable settle_share 1e-3
    variable settle_floor_a 2e-9
    variable settle_span_ns 0.5
    variable longest_ns 200.0

    # Times (ns) of each mode. The reference mode keeps the measured edge at
    # 3 ns and runs to 10 ns at least. The fast mode stops once the charge
    # has settled, and starts an arc from its operating point where it can.
    # Where set-up edges come first it keeps the reference's spacing, only
    # 0.45 ns earlier, because inner nodes drift after them: pin edges 0.25 ns
    # earlier moved the fall capacitance by 2.5 %. An arc's first settling
    # check comes first_wait_ns after its ramp, and later ones chunk_ns apart.
    # Both modes seed each constraint point from its neighbour alone, because
    # X against the offset is not always monotonic and another seed can land
    # on another edge.
    variable modes {
        reference {
            edge_ns 3.0 data_edge_ns 3.0 footless_clock_edge_ns 6.0
            clock_up_ns 0.5 inputs_up_ns 0.8 inputs_down_ns 4.3
            setup_ramp_ns 0.0833 first_check_ns 10.0 first_wait_ns 0.5 chunk_ns 1.0
            pins_side_up_ns 0.3 pins_up_ns 1.0 pins_rise_ns 1.0 pins_fall_ns 5.0
            pins_rise_check_ns 5.0 pins_fall_check_ns 9.0
            constraint_start_ns 0.8 early_up_ns 0.2 inputs_start_ns 0.4 judge_ns 1.0
            first_bracket_ns 0.5 next_bracket_ns 0.016
        }
        fast {
            edge_ns 0.6 data_edge_ns 2.55 footless_clock_edge_ns 5.55
            clock_up_ns 0.05 inputs_up_ns 0.35 inputs_down_ns 3.85
            setup_ramp_ns 0.0833 first_check_ns 0 first_wait_ns 0.5 chunk_ns 0.25
            pins_side_up_ns 0.3 pins_up_ns 1.0 pins_rise_ns 1.0 pins_fall_ns 5.0
            pins_rise_check_ns 0 pins_fall_check_ns 0
            constraint_start_ns 0.8 early_up_ns 0.2 inputs_start_ns 0.4 judge_ns 0.5
            first_bracket_ns 0.5 next_bracket_ns 0.016
        }
    }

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
    variable resolution_ps 1
    variable most_tries 30

    variable cells {
        kolm__and3_domino_keeper_1          footed
        kolm__and3_domino_inner_precharge_1 footed
        kolm__and3_domino_footless_1        footless
        kolm__and3_static_1                 static
        kolm__domino_pclk_1                 clock
    }

    # The kit's AND3 cells, characterised only to hold this characteriser
    # to the kit's own tables (signoff/kit_and3.toml). Each runs on the grid
    # of its tables in the kit's Liberty of the same corner, so that every
    # entry is compared with the kit's at the same point.
    variable kit_cells {
        sky130_fd_sc_hd__and3_1 static
        sky130_fd_sc_hd__and3_2 static
        sky130_fd_sc_hd__and3_4 static
    }
    variable kit_grids {}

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
    variable kit_cells
    if {[dict exists $cells $cell]} {
        return [dict get $cells $cell]
    }
    if {[dict exists $kit_cells $cell]} {
        return [dict get $kit_cells $cell]
    }
    error "unknown cell $cell"
}

proc char::kit_cell {cell} {
    dict exists $char::kit_cells $cell
}

# The cells of a set: kolm, our library, or kit, the kit's AND3 cells
proc char::cell_set {name} {
    switch -- $name {
        kolm {return [dict keys $char::cells]}
        kit {return [dict keys $char::kit_cells]}
    }
    error "unknown cell set $name"
}

# The kit's Liberty of a corner, named as ours is
proc char::kit_liberty {corner} {
    variable corner_names
    if {![dict exists $corner_names $corner]} {
        error "unknown corner $corner"
    }
    set conditions [string range [dict get $corner_names $corner] [string length kolm__] end]
    file join [run_deck::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$conditions.lib
}

# A kit cell's grid at a corner: index_1 (ns) and index_2 (pF) of its
# first cell_rise table in the kit's Liberty of that corner. The kit's ss
# grid differs from its tt grid (input transitions to 5 ns, and3_4's loads
# to 1.14 pF), so each corner reads its own.
proc char::kit_grid {corner cell} {
    variable kit_grids
    if {[dict exists $kit_grids $corner $cell]} {
        return [dict get $kit_grids $corner $cell]
    }
    set path [kit_liberty $corner]
    set body [cell_body [figures::read_input $path "kit Liberty"] $cell]
    set start [string first "cell_rise (" $body]
    set grid {}
    foreach name {index_1 index_2} {
        if {$start < 0 || ![regexp -start $start "$name\\(\"(\[^\"\]*)\"\\)" $body -> text]} {
            error "$path: $cell has no cell_rise $name"
        }
        set values [lmap value [split $text ,] {string trim $value}]
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $cell has a cell_rise $name of \"$text\""
            }
        }
        lappend grid $values
    }
    dict set kit_grids $corner $cell $grid
    return $grid
}

# Run a script with a cell's grid at a corner as the grid: ours, or a kit
# cell's own
proc char::with_cell_grid {corner cell script} {
    variable slews
    variable loads
    if {![kit_cell $cell]} {
        return [uplevel 1 $script]
    }
    set saved [list $slews $loads]
    lassign [kit_grid $corner $cell] slews loads
    try {
        uplevel 1 $script
    } finally {
        lassign $saved slews loads
    }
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

proc char::seconds {ns} {
    format %.6ge-9 $ns
}

proc char::setting {mode name} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "unknown mode $mode"
    }
    dict get $modes $mode $name
}

# Every input is one source of two edges, each edge's start, ramp and
# levels set by alterparam, so that one deck can run every arc, check and
# state of a cell. An unused edge lies far beyond the run.
proc char::header {corner cell title} {
    variable project_root
    variable charge_tolerance
    set settings [corner $corner]
    set netlist [file join $project_root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist"
    }
    set vdd [dict get $settings vdd]
    set lines [list \
        "kolm characterisation: $cell $title at $corner" \
        "* written by scripts/char/characterise.tcl" \
        ".lib [file join [run_deck::pdk_root] sky130A libs.tech combined sky130.lib.spice] [dict get $settings section]" \
        ".temp [dict get $settings temp]" \
        ".option method=gear chgtol=$charge_tolerance" \
        ".include $netlist" \
        ".param vdd=$vdd"]
    lappend lines "Vpwr vpwr 0 \{vdd\}" \
        "Xdut [string map {vgnd 0 vnb 0 vpb vpwr} [string tolower [ports $cell]]] $cell"
    foreach input [inputs $cell] {
        set n [string tolower $input]
        lappend lines "V$n $n 0 pwl(0 0 1e-6 0 1.000001e-6 0 2e-6 0 2.000001e-6 0)"
    }
    foreach output [outputs $cell] {
        set n [string tolower $output]
        lappend lines "Cload_$n $n 0 0"
    }
    if {[domino $cell]} {
        # dyn starts high, as after a precharge, where the state leaves it
        # floating
        lappend lines ".nodeset v(xdut.dyn)=$vdd"
    }
    lappend lines ""
    join $lines \n
}

# Control lines that set one input's wave: level A, an edge at T1 over R1
# to B, an edge at T2 over R2 to C. Values are numbers or control
# expressions (seconds and volts), and an edge left out never comes. The
# source is altered in place, never through reset, because reset would throw
# every alter away and costs 50 ms a point.
proc char::wave {input a {t1 ""} {r1 ""} {b ""} {t2 ""} {r2 ""} {c ""}} {
    set name [string tolower $input]
    if {$b eq ""} {set b $a}
    if {$c eq ""} {set c $b}
    if {$t1 eq ""} {set t1 1e-6; set r1 1e-12}
    if {$t2 eq ""} {set t2 2e-6; set r2 1e-12}
    set lines {}
    set values {}
    set e1 "$t1 + $r1"
    set e2 "$t2 + $r2"
    if {[string is double -strict $t1] && [string is double -strict $r1]} {
        set e1 [format %.9g [expr {$t1 + $r1}]]
    }
    if {[string is double -strict $t2] && [string is double -strict $r2]} {
        set e2 [format %.9g [expr {$t2 + $r2}]]
    }
    foreach parameter {a t1 e1 b t2 e2 c} value [list $a $t1 $e1 $b $t2 $e2 $c] {
        if {[string is double -strict $value]} {
            dict set values $parameter $value
        } else {
            lappend lines "let w_$parameter = $value"
            dict set values $parameter "\$&w_$parameter"
        }
    }
    dict with values {
        lappend lines "alter @v$name\[pwl\] = \[ 0 $a $t1 $a $e1 $b $t2 $b $e2 $c \]"
    }
    return $lines
}

proc char::loads_lines {cell measured load} {
    set lines {}
    foreach output [outputs $cell] {
        set value 0
        if {$output eq $measured} {
            set value $load
        }
        lappend lines "alter cload_[string tolower $output] $value"
    }
    return $lines
}

# The state a run ends in, as a leakage state
proc char::state_index {cell state} {
    set index 0
    foreach candidate [leakage_states $cell] {
        incr index
        set same 1
        dict for {input level} $candidate {
            if {[dict get $state $input] != $level} {
                set same 0
            }
        }
        if {$same} {
            return $index
        }
    }
    error "cell $cell has no leakage state [when $state]"
}

# Lines that run a transient from the operating point until the supply
# charge has settled, then find the end of the energy window. The charge
# has settled once the supply current, less the final state's leakage
# current (leak), has stayed below the settling current for settle_span_ns.
# The settling current is settle_share of the charge drawn since the edge
# (per ns), or settle_floor_a where that is more, and the window ends where
# the current last fell below it. Sets tsettle and the charge of the window.
proc char::settle_lines {mode edge_ns first_ns name} {
    variable step_ps
    variable settle_share
    variable settle_floor_a
    variable settle_span_ns
    variable longest_ns
    set chunk [setting $mode chunk_ns]
    set edge [seconds $edge_ns]
    set last [seconds [expr {$edge_ns + $longest_ns}]]
    return [list \
        "let tcheck = $first_ns" \
        "let settled = 0" \
        "stop when time > \$&tcheck" \
        "tran 1p $last 0 ${step_ps}p" \
        "while settled eq 0" \
        "  let tnow = time\[length(time) - 1\]" \
        "  let inet = abs(i(vpwr) + leak / vdd_v)" \
        "  meas tran qabs integ inet from=$edge to=\$&tnow" \
        "  let thr = $settle_share * qabs / 1e-9" \
        "  if thr lt $settle_floor_a" \
        "    let thr = $settle_floor_a" \
        "  end" \
        "  let tspan = tnow - [seconds $settle_span_ns]" \
        "  meas tran ispan max inet from=\$&tspan to=\$&tnow" \
        "  if ispan lt thr" \
        "    let settled = 1" \
        "  else" \
        "    if tnow gt [seconds [expr {$edge_ns + $longest_ns - 2 * $chunk}]]" \
        "      echo unsettled $name \$&tnow" \
        "      let settled = 2" \
        "    else" \
        "      delete all" \
        "      let tcheck = tnow + [seconds $chunk]" \
        "      stop when time > \$&tcheck" \
        "      resume" \
        "    end" \
        "  end" \
        "end" \
        "delete all" \
        "meas tran tsettle when inet=\$&thr fall=last" \
        "meas tran q_supply integ i(vpwr) from=$edge to=\$&tsettle" \
        "let window = tsettle - $edge"]
}

# The measured edge of an arc: after the set-up edges of a domino cell's
# data arc or a footless cell's CLK fall, otherwise from the operating point.
# A footless X rises into 100 fF for about 3 ns at ss. With its inputs high
# for only 0.5 ns and CLK falling at 3 ns, X had not reached its rail and the
# CLK fall came out 163 ps early, so every arc also checks that its output
# sits within 1 % of its rail just before the edge.
proc char::arc_edge {mode cell name} {
    set pin [dict get [arc $cell $name] pin]
    if {[kind $cell] eq "footless" && $pin eq "CLK"} {
        return [setting $mode footless_clock_edge_ns]
    }
    if {[domino $cell] && $pin ne "CLK"} {
        return [setting $mode data_edge_ns]
    }
    setting $mode edge_ns
}

# Waves of an arc's set-up inputs and its measured pin, from the mode's
# times: a domino CLK rises before a data edge, a footless cell's inputs
# rise after it and fall again before a CLK fall
proc char::arc_waves {mode cell name} {
    set arc [arc $cell $name]
    set pin [dict get $arc pin]
    set kind [kind $cell]
    set ramp [seconds [setting $mode setup_ramp_ns]]
    set edge [seconds [arc_edge $mode $cell $name]]
    set clock_up [seconds [setting $mode clock_up_ns]]
    set inputs_up [seconds [setting $mode inputs_up_ns]]
    set inputs_down [seconds [setting $mode inputs_down_ns]]
    set lines {}
    set final {}
    foreach input [inputs $cell] {
        if {$input eq $pin} {
            if {[dict get $arc input_edge] eq "rise"} {
                lappend lines {*}[wave $input 0 $edge ramp_v vdd_v]
                dict set final $input 1
            } else {
                lappend lines {*}[wave $input vdd_v $edge ramp_v 0]
                dict set final $input 0
            }
        } elseif {$input eq "CLK"} {
            lappend lines {*}[wave $input 0 $clock_up $ramp vdd_v]
            dict set final $input 1
        } elseif {$kind eq "footless" && $pin eq "CLK"} {
            lappend lines {*}[wave $input 0 $inputs_up $ramp vdd_v $inputs_down $ramp 0]
            dict set final $input 0
        } elseif {$kind eq "footless"} {
            lappend lines {*}[wave $input 0 $inputs_up $ramp vdd_v]
            dict set final $input 1
        } else {
            lappend lines {*}[wave $input vdd_v]
            dict set final $input 1
        }
    }
    list $lines $final
}

# Grid points of a run: every point, or the listed indices, slew-major
proc char::grid_points {points} {
    variable slews
    variable loads
    set all {}
    foreach slew $slews {
        foreach load $loads {
            lappend all [list $slew $load]
        }
    }
    if {$points eq ""} {
        return $all
    }
    lmap index $points {
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $all]} {
            error "no grid point $index"
        }
        lindex $all $index
    }
}

proc char::arc_section {mode corner cell name points} {
    set arc [arc $cell $name]
    set vdd [dict get [corner $corner] vdd]
    set pin [string tolower [dict get $arc pin]]
    set in_edge [dict get $arc input_edge]
    set out_edge [dict get $arc output_edge]
    set output [dict get $arc output]
    set out [string tolower $output]
    set edge_ns [arc_edge $mode $cell $name]
    set after [ns [expr {$edge_ns - 0.001}]]
    set half [expr {0.5 * $vdd}]
    set start [expr {$out_edge eq "rise" ? 0 : $vdd}]
    if {$out_edge eq "rise"} {
        set first [expr {0.2 * $vdd}]
        set second [expr {0.8 * $vdd}]
        set load_energy "load_v * [expr {$vdd * $vdd}]"
    } else {
        set first [expr {0.8 * $vdd}]
        set second [expr {0.2 * $vdd}]
        set load_energy 0
    }
    lassign [arc_waves $mode $cell $name] waves final

    set lines [list "echo run $name" "let leak = leak_[state_index $cell $final]"]
    foreach point [grid_points $points] {
        lassign $point slew load
        set first_check [expr {max([setting $mode first_check_ns], $edge_ns + $slew / 0.6 + [setting $mode first_wait_ns])}]
        lappend lines \
            "let slew_v = [format %.7ge-9 $slew]" "let load_v = [format %.7ge-12 $load]" \
            "let ramp_v = slew_v / 0.6" \
            {*}$waves \
            {*}[loads_lines $cell $output {$&load_v}] \
            {*}[settle_lines $mode $edge_ns [seconds $first_check] $name] \
            "meas tran x_start find v($out) at=$after" \
            "if abs(x_start - $start) gt [expr {0.01 * $vdd}]" \
            "  echo unready $name \$&x_start" \
            "end" \
            "meas tran t_in when v($pin)=$half $in_edge=1 td=$after" \
            "meas tran t_out when v($out)=$half $out_edge=1 td=$after" \
            "meas tran t_first when v($out)=$first $out_edge=1 td=$after" \
            "meas tran t_second when v($out)=$second $out_edge=1 td=$after" \
            "let delay = t_out - t_in" \
            "let transition = t_second - t_first" \
            "let energy = -$vdd * q_supply - leak * window - $load_energy" \
            "echo point [format %.7ge-9 $slew] [format %.7ge-12 $load] \$&delay \$&transition \$&energy" \
            "destroy all"
    }
    return $lines
}

# Each input toggles alone in a legal side state that leaves X unchanged,
# its rise from the operating point and its fall after a rise of its own.
# Domino inputs move in precharge, except a footless cell's, which rise and
# fall while CLK is high.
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

proc char::pins_section {mode corner cell} {
    variable slews
    set vdd [dict get [corner $corner] vdd]
    set ramp [seconds [setting $mode setup_ramp_ns]]
    set side_up [seconds [setting $mode pins_side_up_ns]]
    set lines [list "echo run pins"]
    foreach input [inputs $cell] {
        set name [string tolower $input]
        set state [side_state $cell $input]
        set side {}
        foreach other [inputs $cell] {
            if {$other eq $input} {
                continue
            }
            if {[dict get $state $other]} {
                lappend side {*}[wave $other 0 $side_up $ramp vdd_v]
            } else {
                lappend side {*}[wave $other 0]
            }
        }
        set high [state_index $cell [dict merge $state [list $input 1]]]
        set low [state_index $cell [dict merge $state [list $input 0]]]
        lappend lines {*}$side
        foreach slew $slews {
            set ramp_ns [expr {$slew / 0.6}]
            lappend lines "let slew_v = [format %.7ge-9 $slew]" "let ramp_v = slew_v / 0.6"
            foreach edge {rise fall} {
                set edge_ns [setting $mode pins_${edge}_ns]
                set first_check [expr {max([setting $mode pins_${edge}_check_ns], $edge_ns + $ramp_ns + [setting $mode first_wait_ns])}]
                set edge_time [seconds $edge_ns]
                if {$edge eq "rise"} {
                    lappend lines {*}[wave $input 0 $edge_time ramp_v vdd_v] "let leak = leak_$high"
                } else {
                    lappend lines {*}[wave $input 0 [seconds [setting $mode pins_up_ns]] ramp_v vdd_v $edge_time ramp_v 0] \
                        "let leak = leak_$low"
                }
                lappend lines {*}[settle_lines $mode $edge_ns [seconds $first_check] pins] \
                    "meas tran q_pin integ i(v$name) from=$edge_time to=\$&tsettle" \
                    "let ${edge}_energy = -$vdd * q_supply - leak * window"
                if {$edge eq "rise"} {
                    lappend lines "let rise_capacitance = -q_pin / $vdd" "destroy all"
                } else {
                    lappend lines "let fall_capacitance = q_pin / $vdd"
                }
            }
            lappend lines "echo pin $input [format %.7ge-9 $slew] \$&rise_energy \$&fall_energy \$&rise_capacitance \$&fall_capacitance" \
                "destroy all"
        }
    }
    return $lines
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
# stands for a cell left in the state. dyn starts high, as after a
# precharge, and stays so unless the stack conducts. Each state's power
# stays in leak_N, for the energy of the runs after it.
proc char::leakage_section {corner cell {echo 1}} {
    set vdd [dict get [corner $corner] vdd]
    set lines {}
    if {$echo} {
        lappend lines "echo run leakage"
    }
    set index 0
    foreach state [leakage_states $cell] {
        incr index
        dict for {input level} $state {
            lappend lines {*}[wave $input [expr {$level ? "vdd_v" : 0}]]
        }
        lappend lines "op" "let leak_$index = -$vdd * i(vpwr)"
        if {$echo} {
            lappend lines "echo state $index \$&leak_$index"
        }
        lappend lines "destroy all"
    }
    return $lines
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

# Waves of a constraint try. CLK's measured edge is at t0 (50 %), the
# pin's at t0 less the value for a setup and t0 plus it for a hold.
proc char::constraint_waves {mode cell name} {
    lassign [constraint $cell $name] pin type edge check
    set kind [kind $cell]
    set ramp [seconds [setting $mode setup_ramp_ns]]
    set early [seconds [setting $mode early_up_ns]]
    set inputs_start [seconds [setting $mode inputs_start_ns]]
    set centre [expr {$check eq "setup" ? "t0 - offset" : "t0 + offset"}]
    set pin_start "$centre - ramp_v / 2"
    set clock_start "t0 - cramp_v / 2"

    switch -- $kind/$check {
        footed/setup {
            set clock [list 0 $clock_start cramp_v vdd_v]
            set wave [list vdd_v $pin_start ramp_v 0]
            set side [list vdd_v]
        }
        footed/hold {
            set clock [list 0 $early $ramp vdd_v $clock_start cramp_v 0]
            set wave [list 0 $pin_start ramp_v vdd_v]
            set side [list vdd_v]
        }
        footless/hold {
            set clock [list 0 $clock_start cramp_v vdd_v]
            set wave [list 0 $pin_start ramp_v vdd_v]
            set side [list vdd_v]
        }
        footless/setup {
            set clock [list 0 $early $ramp vdd_v $clock_start cramp_v 0]
            set wave [list 0 $inputs_start $ramp vdd_v $pin_start ramp_v 0]
            set side [list 0 $inputs_start $ramp vdd_v]
        }
    }
    set lines {}
    foreach input [inputs $cell] {
        if {$input eq $pin} {
            lappend lines {*}[wave $input {*}$wave]
        } elseif {$input eq "CLK"} {
            lappend lines {*}[wave $input {*}$clock]
        } else {
            lappend lines {*}[wave $input {*}$side]
        }
    }
    return $lines
}

# Control lines that run the cell at the value offset and set ok to 1 when
# X is right. A footed cell's X must stay within 10 % of ground throughout,
# a footless cell's until CLK is half way up after an early rise. After a
# late fall a footless X must be down to 10 % of its swing within 10 % more
# time after CLK than with the input long low (tref).
#
# Every try runs 10 ps past the moment it is judged at (tjudge), and X is
# judged on the larger of its peak before tjudge and its value there. A
# max measure that ends where the run ends can leave out the last point,
# which let a footless hold pass 19 ps past its edge.
proc char::constraint_try {mode cell name vdd} {
    variable step_ps
    lassign [constraint $cell $name] pin type edge check
    set low [expr {0.1 * $vdd}]
    set start [expr {$check eq "setup" ? "+ offset" : "- offset"}]
    set centre [expr {$check eq "setup" ? "- offset" : "+ offset"}]
    set base [seconds [setting $mode constraint_start_ns]]
    set judge [seconds [setting $mode judge_ns]]
    set lines [list \
        "let t0 = $base + cramp_v / 2" \
        "if t0 lt $base $start + ramp_v / 2" \
        "  let t0 = $base $start + ramp_v / 2" \
        "end" \
        {*}[constraint_waves $mode $cell $name]]
    switch -- [kind $cell]/$check {
        footless/hold {
            lappend lines "let tjudge = t0"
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
                "let tjudge = t0 + cramp_v / 2 + $judge" \
                "if tjudge lt t0 $centre + ramp_v / 2 + $judge" \
                "  let tjudge = t0 $centre + ramp_v / 2 + $judge" \
                "end"
        }
    }
    if {"[kind $cell]/$check" ne "footless/setup"} {
        lappend lines \
            "let tend = tjudge + 10e-12" \
            "tran 1p \$&tend 0 ${step_ps}p" \
            "meas tran xmax max v(x) from=0 to=\$&tjudge" \
            "meas tran xend find v(x) at=\$&tjudge" \
            "let ok = (xmax lt $low) and (xend lt $low)"
    }
    return $lines
}

# The seed and bracket of a point: the neighbour run before it, or the
# first seed for the first point
proc char::constraint_seed {mode row column} {
    variable first_seed_ns
    set previous {}
    foreach {r c} [constraint_order] {
        if {$r == $row && $c == $column} {
            break
        }
        set previous [list $r $c]
    }
    if {$previous eq ""} {
        return [list [seconds $first_seed_ns] [seconds [setting $mode first_bracket_ns]]]
    }
    lassign $previous r c
    list "v_${r}_$c" [seconds [setting $mode next_bracket_ns]]
}

# One deck section bisects the value at every grid point, in the order of
# constraint_order, from a bracket around its seed that widens until X is
# right at its top and wrong at its bottom. Each point prints "constraint
# SLEW CLOCK_SLEW VALUE BELOW TRIES", VALUE being the least value tried at
# which X was right and BELOW the greatest at which it was wrong.
proc char::constraint_section {mode corner cell name} {
    variable constraint_slews
    variable constraint_load
    variable resolution_ps
    variable most_tries
    variable step_ps
    lassign [constraint $cell $name] pin type edge check
    set vdd [dict get [corner $corner] vdd]
    set low [expr {0.1 * $vdd}]

    set lines [list "echo run $name" {*}[loads_lines $cell X [format %.7ge-12 $constraint_load]]]
    foreach {row column} [constraint_order] {
        set slew [format %.7ge-9 [lindex $constraint_slews $row]]
        set clock_slew [format %.7ge-9 [lindex $constraint_slews $column]]
        lassign [constraint_seed $mode $row $column] seed width
        lappend lines "" "* point $row $column" \
            "let slew_v = $slew" "let cslew_v = $clock_slew" \
            "let ramp_v = slew_v / 0.6" "let cramp_v = cslew_v / 0.6"
        if {[kind $cell] eq "footless" && $check eq "setup"} {
            # the input long low before CLK falls
            lappend lines \
                "let offset = cramp_v / 2 + ramp_v / 2 + 0.2e-9" \
                "let t0 = [seconds [setting $mode constraint_start_ns]] + offset + ramp_v / 2" \
                {*}[constraint_waves $mode $cell $name] \
                "let tend = t0 + cramp_v / 2 + 2e-9" \
                "tran 1p \$&tend 0 ${step_ps}p" \
                "meas tran tref when v(x)=$low fall=1 td=\$&t0" \
                "let tref_v = tref" "let tref_t0 = t0" "destroy all"
        }
        lappend lines \
            "let seed = $seed" "let width = $width" \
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
        foreach line [constraint_try $mode $cell $name $vdd] {
            lappend lines "  $line"
        }
        lappend lines \
            "  let tries = tries + 1" \
            "  echo try \$&offset \$&ok" \
            "  destroy all" \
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
            "let v_${row}_$column = high"
    }
    return $lines
}

# A deck that judges one constraint run at fixed offsets (s) at one point
# of its grid, each offset once, without bisection
proc char::judge_deck {mode corner cell name slew clock_slew offsets} {
    variable constraint_load
    if {[kind $cell] eq "footless" && [lindex [constraint $cell $name] 3] eq "setup"} {
        error "the footless setup is judged against its own long-low run, which the bisection makes"
    }
    set vdd [dict get [corner $corner] vdd]
    set lines [list [header $corner $cell "$name judged at fixed offsets ($mode)"] ".control" "set num_threads=1"]
    foreach vector {wave offset t0 tend tjudge tref_v tref_t0 slew_v load_v cslew_v ramp_v cramp_v ok} {
        lappend lines "let $vector = 0"
    }
    lappend lines "let vdd_v = $vdd" {*}[loads_lines $cell X [format %.7ge-12 $constraint_load]] \
        "let slew_v = [seconds $slew]" "let cslew_v = [seconds $clock_slew]" \
        "let ramp_v = slew_v / 0.6" "let cramp_v = cslew_v / 0.6"
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset \"$offset\" is not a number"
        }
        lappend lines "let offset = [format %.9g $offset]" {*}[constraint_try $mode $cell $name $vdd] \
            "echo try \$&offset \$&ok" "destroy all"
    }
    lappend lines "echo run end" ".endc" ".end"
    join $lines \n
}

# The verdict (1 right, 0 wrong) at each offset of a judge deck's log
proc char::read_tries {log offsets} {
    set lines [log_lines $log try 3]
    if {[llength $lines] != [llength $offsets]} {
        error "[llength $lines] tries where [llength $offsets] offsets were judged"
    }
    set verdicts {}
    foreach words $lines offset $offsets {
        lassign $words run_offset ok
        set where "try at $offset s"
        if {![same [number $run_offset $where] $offset]} {
            error "$where was run at $run_offset"
        }
        if {$ok ni {0 1}} {
            error "$where: verdict \"$ok\" is neither 0 nor 1"
        }
        lappend verdicts $ok
    }
    return $verdicts
}

proc char::judge {corner cell name slew clock_slew folder offsets} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [judge_deck fast $corner $cell $name $slew $clock_slew $offsets]
    close $channel
    read_tries [figures::read_input [run_deck::run $folder] "ngspice log"] $offsets
}

# The runs of one deck, in the order they go: leakage first, because the
# energy of every arc and pin subtracts its final state's leakage
proc char::deck_runs {cell runs} {
    foreach name $runs {
        if {$name ni [char::runs $cell]} {
            error "cell $cell has no run $name"
        }
    }
    set ordered {}
    if {"leakage" in $runs} {
        lappend ordered leakage
    }
    foreach name $runs {
        if {$name ne "leakage"} {
            lappend ordered $name
        }
    }
    return $ordered
}

proc char::deck {corner cell runs {mode fast} {points {}}} {
    set runs [deck_runs $cell $runs]
    set vdd [dict get [corner $corner] vdd]
    set lines [list [header $corner $cell "[join $runs {, }] ($mode)"]]
    lappend lines ".control" "set num_threads=1"
    foreach vector {wave leak tcheck settled tnow thr tspan window offset t0 tend tjudge tref_v tref_t0
            seed width high low step high_known low_known tries slew_v load_v cslew_v ramp_v cramp_v
            rise_energy fall_energy rise_capacitance fall_capacitance ok} {
        lappend lines "let $vector = 0"
    }
    # Every analysis leaves a plot that later commands search, which made a
    # deck of 300 runs twice as slow, so each run's plot is destroyed once it
    # has been read. Vectors made here, before any analysis, are kept.
    lappend lines "let vdd_v = $vdd"
    for {set index 1} {$index <= [llength [leakage_states $cell]]} {incr index} {
        lappend lines "let leak_$index = 0"
    }
    foreach {row column} [constraint_order] {
        lappend lines "let v_${row}_$column = 0"
    }
    set needs_leakage 0
    foreach name $runs {
        if {$name ni [constraint_runs $cell]} {
            set needs_leakage 1
        }
    }
    if {$needs_leakage && "leakage" ni $runs} {
        lappend lines {*}[leakage_section $corner $cell 0]
    }
    foreach name $runs {
        switch -- $name {
            leakage {lappend lines {*}[leakage_section $corner $cell]}
            pins {lappend lines {*}[pins_section $mode $corner $cell]}
            default {
                if {$name in [constraint_runs $cell]} {
                    lappend lines {*}[constraint_section $mode $corner $cell $name]
                } else {
                    lappend lines {*}[arc_section $mode $corner $cell $name $points]
                }
            }
        }
    }
    lappend lines "echo run end" ".endc" ".end"

    # each run's start in seconds of the clock, for the benchmark
    set timed {}
    foreach line $lines {
        lappend timed $line
        if {[string match "echo run *" $line]} {
            lappend timed "echo clock `date +%s.%N`"
        }
    }
    join $timed \n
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
        if {[lindex [split $line] 0] eq "unsettled"} {
            error "the supply charge of [lindex $line 1] has not settled by [lindex $line 2] s"
        }
        if {[lindex [split $line] 0] eq "unready"} {
            error "the output of [lindex $line 1] is at [lindex $line 2] V, not within 1 % of its rail, before the measured edge"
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
# point in grid order (or for each of the listed grid indices), each echoing
# the slew and load it was run at. Returns a list of {delay transition
# energy} in ns and pJ, slew-major.
proc char::read_points {log {indices {}}} {
    set grid [grid_points $indices]
    set points [log_lines $log point 6]
    set expected [llength $grid]
    if {[llength $points] != $expected} {
        if {$indices eq ""} {
            error "[llength $points] points where the grid has $expected"
        }
        error "[llength $points] points where $expected were run"
    }
    set results {}
    set index 0
    foreach point $grid {
        lassign $point slew load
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

proc char::read_result {cell name log {points {}}} {
    switch -- $name {
        pins {return [read_pins $log [inputs $cell]]}
        leakage {return [read_leakage $log [leakage_states $cell]]}
        default {
            if {$name in [constraint_runs $cell]} {
                return [read_constraint $log]
            }
            return [read_points $log $points]
        }
    }
}

# The log of a deck split at its "run NAME" lines: a dict of run to its
# text, each run once and in the deck's order, ending at "run end"
proc char::split_log {log runs} {
    set sections {}
    set current ""
    set ended 0
    foreach line [split $log \n] {
        if {[regexp {^run (\S+)\s*$} $line -> name]} {
            if {$ended} {
                error "a run after the end of the deck: $line"
            }
            if {$name eq "end"} {
                set ended 1
                set current ""
                continue
            }
            if {[dict exists $sections $name]} {
                error "run $name twice in the log"
            }
            set current $name
            dict set sections $name ""
            continue
        }
        if {$current ne ""} {
            dict append sections $current $line\n
        } elseif {[regexp -nocase {^\s*error\M} $line] || [string match "*failed!*" $line]
                || [lindex [split $line] 0] in {unsettled unready}} {
            error "ngspice: [string trim $line]"
        }
    }
    if {!$ended} {
        error "the deck stopped before its end"
    }
    if {[dict keys $sections] ne $runs} {
        error "runs [dict keys $sections] in the log where the deck has $runs"
    }
    return $sections
}

# One deck of a cell's runs, in one ngspice process: writes FOLDER/run.sp
# and run.log, and each run's checked result to RESULTS/RUN/result.tcl.
# Options: -mode fast or reference, -step PS (at most 5), -points for an
# arc run at some grid indices only. Returns a dict of run to result.
proc char::run_deck {corner cell runs folder results args} {
    variable step_ps
    set options [dict merge {-mode fast -step "" -points ""} $args]
    if {[dict size $options] != 3} {
        error "unknown option in $args"
    }
    set mode [dict get $options -mode]
    setting $mode edge_ns
    set step [dict get $options -step]
    set points [dict get $options -points]
    set saved $step_ps
    if {$step ne ""} {
        if {![string is double -strict $step] || $step <= 0 || $step > 5} {
            error "a time step of $step ps is outside 0 to 5 ps"
        }
        set step_ps $step
    }
    set runs [deck_runs $cell $runs]
    with_cell_grid $corner $cell {
        try {
            set text [deck $corner $cell $runs $mode $points]
        } finally {
            set step_ps $saved
        }
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel $text
        close $channel
        set log [figures::read_input [run_deck::run $folder] "ngspice log"]
        set found {}
        dict for {name section} [split_log $log $runs] {
            dict set found $name [read_result $cell $name $section $points]
        }
    }
    dict for {name result} $found {
        set target [file join $results $name]
        file mkdir $target
        set channel [open [file join $target result.tcl] w]
        puts $channel [list $corner $cell $name $result]
        close $channel
    }
    return $found
}

# One run in a folder of its own, its result in FOLDER/result.tcl
proc char::run {corner cell name folder {step ""}} {
    set found [run_deck $corner $cell [list $name] $folder [file join $folder results] -step $step]
    file copy -force [file join $folder results $name result.tcl] [file join $folder result.tcl]
    dict get $found $name
}

# The decks of a cell: its arcs with pins and leakage, and its timing
# checks
proc char::groups {cell} {
    set groups [list arcs [concat leakage pins [dict keys [dict get $char::arcs [kind $cell]]]]]
    if {[constraint_runs $cell] ne ""} {
        lappend groups checks [constraint_runs $cell]
    }
    return $groups
}

proc char::read_result_file {path} {
    set text [figures::read_input $path "result"]
    if {[catch {llength $text} count] || $count != 4} {
        error "$path is garbled"
    }
    return $text
}

# A run's result from the first of the folders that holds it
proc char::load_result {folders corner cell name} {
    foreach folder $folders {
        set path [file join $folder $corner $cell $name result.tcl]
        if {[file exists $path]} {
            break
        }
    }
    lassign [read_result_file $path] run_corner run_cell run_name result
    if {$run_corner ne $corner || $run_cell ne $cell || $run_name ne $name} {
        error "$path holds $run_corner $run_cell $run_name"
    }
    return $result
}

# The runs that make crosscheck repeats in the reference mode for each cell
# and corner: the pins, the leakage they need, and the CLK fall of a domino
# cell or the first arc of another
proc char::guard_runs {cell} {
    set names [dict keys [dict get $char::arcs [kind $cell]]]
    set arc [lindex $names 0]
    if {[domino $cell]} {
        set arc clk_fall
    } elseif {"pclk_fall" in $names} {
        set arc pclk_fall
    }
    list leakage pins $arc
}

# The runs named on the command line: a deck of char::groups or a list of
# runs joined by commas
proc char::named_runs {cell name} {
    set groups [groups $cell]
    if {[dict exists $groups $name]} {
        return [dict get $groups $name]
    }
    split $name ,
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $char_dir liberty.tcl]
    set status [catch {
        switch -- [lindex $argv 0] {
            list {
                set cells [char::cell_set [expr {[llength $argv] > 1 ? [lindex $argv 1] : "kolm"}]]
                foreach corner [dict keys $run_deck::corners] {
                    foreach cell $cells {
                        foreach name [dict keys [char::groups $cell]] {
                            puts "$corner $cell $name"
                        }
                    }
                }
            }
            guards {
                foreach corner [dict keys $run_deck::corners] {
                    foreach cell [char::cell_set kolm] {
                        puts "$corner $cell [join [char::guard_runs $cell] ,]"
                    }
                }
            }
            run {
                if {[llength $argv] < 5 || [llength $argv] % 2 == 0} {
                    error "usage: run CORNER CELL DECK FOLDER ?-mode fast|reference? ?-step PS? ?-points I,J,...?"
                }
                lassign $argv - corner cell name folder
                set options [lrange $argv 5 end]
                if {[dict exists $options -points]} {
                    dict set options -points [split [dict get $options -points] ,]
                }
                set deck [expr {[dict exists [char::groups $cell] $name] ? $name : "deck"}]
                file delete -force [file join $folder $deck done]
                char::run_deck $corner $cell [char::named_runs $cell $name] [file join $folder $deck] $folder {*}$options
                close [open [file join $folder $deck done] w]
            }
            judge {
                if {[llength $argv] < 8} {
                    error "usage: judge CORNER CELL RUN SLEW CLOCK_SLEW FOLDER OFFSET ..."
                }
                lassign $argv - corner cell name slew clock_slew folder
                foreach offset [lrange $argv 7 end] verdict [char::judge $corner $cell $name $slew $clock_slew $folder [lrange $argv 7 end]] {
                    puts "$offset [expr {$verdict ? "right" : "wrong"}]"
                }
            }
            liberty {
                if {[llength $argv] ni {4 5}} {
                    error "usage: liberty CORNER CHAR_FOLDER OUTPUT ?kolm|kit?"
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
                error "usage: characterise.tcl list | guards | run CORNER CELL DECK FOLDER ?OPTIONS? | judge CORNER CELL RUN SLEW CLOCK_SLEW FOLDER OFFSET ... | liberty CORNER CHAR_FOLDER OUTPUT ?kolm|kit? | verilog CHAR_FOLDER CELL OUTPUT"
            }
        }
    } message]
    if {$status} {
        puts stderr "characterise: $message"
        exit 1
    }
}
