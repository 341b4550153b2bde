# Two of our Liberty files compared table by table

package require Tcl 8.6

namespace eval compare_liberty {
    variable delay_ps 1.0
    variable delay_pct 1.0
    variable energy_pct 2.0
    variable constraint_ps 2.0
    variable capacitance_pct 1.0
    variable leakage_pct 2.0

    # Entries are written to 1e-7, so a slack far below that keeps a
    # difference of exactly the limit inside it in spite of the rounding
    # of the subtraction.
    variable slack 1e-12

    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW capacitive_load_unit {1 pf}}
    variable classes {
        cell_rise delay cell_fall delay rise_transition delay fall_transition delay
        rise_constraint constraint fall_constraint constraint
        rise_power energy fall_power energy
    }
    variable shown {delay ps constraint ps energy fJ capacitance fF leakage pW}
}

# Reading

proc compare_liberty::strip_comments {text} {
    while {[set start [string first "/*" $text]] >= 0} {
        set end [string first "*/" $text $start]
        if {$end < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
            error "line $line: a comment that never ends"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set text [string replace $text $start [expr {$end + 1}] [regsub -all {[^\n]} $comment " "]]
    }
    return $text
}

# Tokens as triples of kind (word, string or mark), text and line
proc compare_liberty::tokens {text} {
    set text [strip_comments $text]
    set tokens {}
    set line 1
    set last 0
    foreach span [regexp -all -inline -indices {"[^"]*"?|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+|\S} $text] {
        lassign $span start end
        incr line [regexp -all \n [string range $text $last [expr {$start - 1}]]]
        set last $start
        set token [string range $text $start $end]
        switch -regexp -- $token {
            {^\\\n$} {
                continue
            }
            {^"} {
                if {[string length $token] < 2 || [string index $token end] ne "\""} {
                    error "line $line: a string that never ends"
                }
                lappend tokens [list string [string range $token 1 end-1] $line]
            }
            {^[(){}:;,]$} {
                lappend tokens [list mark $token $line]
            }
            {^[^\\]} {
                lappend tokens [list word $token $line]
            }
            default {
                error "line $line: a stray \"$token\""
            }
        }
    }
    return $tokens
}

proc compare_liberty::take {{what ""}} {
    variable tokens
    variable at
    if {$at >= [llength $tokens]} {
        error "the file ends where $what was expected"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc compare_liberty::expect_mark {mark what} {
    lassign [take "\"$mark\" $what"] kind text line
    if {$kind ne "mark" || $text ne $mark} {
        error "line $line: \"$text\" where \"$mark\" $what was expected"
    }
}

proc compare_liberty::take_value {what} {
    lassign [take $what] kind text line
    if {$kind eq "mark"} {
        error "line $line: \"$text\" where $what was expected"
    }
    return $text
}

# Statements of a group body as dicts: a simple attribute (name : value;),
# a complex one (name (arguments);) or a group (name (arguments) {body})
proc compare_liberty::statements {{group ""} {opened 0}} {
    variable tokens
    variable at
    set statements {}
    while {1} {
        if {$at >= [llength $tokens]} {
            if {$group ne ""} {
                error "line $opened: group $group has no closing brace"
            }
            return $statements
        }
        lassign [take] kind name line
        if {$kind eq "mark" && $name eq "\}"} {
            if {$group eq ""} {
                error "line $line: a closing brace with no group open"
            }
            return $statements
        }
        if {$kind ne "word"} {
            error "line $line: \"$name\" where a name was expected"
        }

        lassign [take "a colon or bracket after $name"] mark_kind mark
        if {$mark_kind eq "mark" && $mark eq ":"} {
            set value [take_value "the value of $name"]
            expect_mark ";" "after $name"
            lappend statements [dict create kind simple name $name value $value line $line]
            continue
        }
        if {$mark_kind ne "mark" || $mark ne "("} {
            error "line $line: \"$mark\" after $name"
        }

        set arguments {}
        lassign [lindex $tokens $at] next_kind next
        if {$next_kind ne "mark" || $next ne ")"} {
            while {1} {
                lappend arguments [take_value "an argument of $name"]
                lassign [take "\")\" after the arguments of $name"] end_kind end end_line
                if {$end_kind eq "mark" && $end eq ")"} {
                    break
                }
                if {$end_kind ne "mark" || $end ne ","} {
                    error "line $end_line: \"$end\" in the arguments of $name"
                }
            }
        } else {
            incr at
        }

        lassign [take "\";\" or \"\{\" after $name"] end_kind end end_line
        if {$end_kind eq "mark" && $end eq ";"} {
            lappend statements [dict create kind complex name $name arguments $arguments line $line]
        } elseif {$end_kind eq "mark" && $end eq "\{"} {
            set body [statements $name $line]
            lappend statements [dict create kind group name $name arguments $arguments body $body line $line]
        } else {
            error "line $end_line: \"$end\" after the arguments of $name"
        }
    }
}

proc compare_liberty::parse {text} {
    variable tokens
    variable at
    set tokens [tokens $text]
    set at 0
    statements
}

proc compare_liberty::number {text where line} {
    set text [string trim $text]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "line $line: \"$text\" in $where is not a number"
    }
    expr {double($text)}
}

proc compare_liberty::numbers {text where line} {
    if {[string trim $text] eq ""} {
        error "line $line: $where is empty"
    }
    lmap entry [split $text ,] {number $entry $where $line}
}

# Numeric contents

proc compare_liberty::simple {body name} {
    foreach statement $body {
        if {[dict get $statement kind] eq "simple" && [dict get $statement name] eq $name} {
            return [dict get $statement value]
        }
    }
    return ""
}

# One entry of the model, an error when the file already has it
proc compare_liberty::add {key entry line} {
    upvar 1 model model
    if {[dict exists $model $key]} {
        error "line $line: a second [join $key]"
    }
    dict set model $key [dict merge $entry [dict create line $line]]
}

proc compare_liberty::only_argument {statement} {
    set arguments [dict get $statement arguments]
    if {[llength $arguments] != 1} {
        error "line [dict get $statement line]: [dict get $statement name] takes one name, not \"[join $arguments {, }]\""
    }
    lindex $arguments 0
}

proc compare_liberty::table {statement class where} {
    set line [dict get $statement line]
    set indices {}
    set rows {}
    foreach part [dict get $statement body] {
        set name [dict get $part name]
        set part_line [dict get $part line]
        if {[dict get $part kind] ne "complex" || $name ni {index_1 index_2 values}} {
            error "line $part_line: $name in the $where table"
        }
        if {$name eq "values"} {
            set rows [lmap row [dict get $part arguments] {numbers $row "the $where values" $part_line}]
        } elseif {[llength [dict get $part arguments]] != 1} {
            error "line $part_line: $name of the $where table is not one list"
        } else {
            dict set indices $name [numbers [lindex [dict get $part arguments] 0] "$name of $where" $part_line]
        }
    }
    if {![dict exists $indices index_1] || [llength $rows] == 0} {
        error "line $line: the $where table has no index_1 or no values"
    }

    set index_1 [dict get $indices index_1]
    if {[dict exists $indices index_2]} {
        set index_2 [dict get $indices index_2]
        set shape [list [llength $index_1] [llength $index_2]]
    } else {
        set index_2 {}
        set shape [list 1 [llength $index_1]]
    }
    if {[llength $rows] != [lindex $shape 0]
            || [llength [lsearch -all -exact -not [lmap row $rows {llength $row}] [lindex $shape 1]]] > 0} {
        error "line $line: the $where values are not [join $shape { by }] as their index"
    }
    dict create class $class template [only_argument $statement] index_1 $index_1 index_2 $index_2 \
        dimensions [expr {$index_2 eq "" ? 1 : 2}] columns [lindex $shape 1] values [concat {*}$rows]
}

proc compare_liberty::scalar {class value where line} {
    dict create class $class template "" index_1 {} index_2 {} dimensions 0 columns 1 \
        values [list [number $value $where $line]]
}

# Tables of a timing or internal_power group
proc compare_liberty::arc_tables {group key} {
    variable classes
    upvar 1 model model
    set kind [dict get $group name]
    foreach statement [dict get $group body] {
        set name [dict get $statement name]
        set line [dict get $statement line]
        switch -- [dict get $statement kind] {
            simple {
                continue
            }
            group {
                if {![dict exists $classes $name]
                        || ([dict get $classes $name] eq "energy") != ($kind eq "internal_power")} {
                    error "line $line: $name in a $kind group"
                }
                add [concat $key $name] [table $statement [dict get $classes $name] "[join $key] $name"] $line
            }
            default {
                error "line $line: $name in a $kind group"
            }
        }
    }
}

proc compare_liberty::pin {cell statement} {
    upvar 1 model model
    set pin [only_argument $statement]
    add [list $cell $pin] {class pin} [dict get $statement line]
    foreach part [dict get $statement body] {
        set name [dict get $part name]
        set line [dict get $part line]
        switch -- [dict get $part kind]/$name {
            simple/capacitance - simple/rise_capacitance - simple/fall_capacitance {
                add [list $cell $pin - pin $name] [scalar capacitance [dict get $part value] "$name of $cell $pin" $line] $line
            }
            group/timing {
                set related [simple [dict get $part body] related_pin]
                set type [simple [dict get $part body] timing_type]
                if {$related eq "" || $type eq ""} {
                    error "line $line: a timing group of $cell $pin without its related_pin or timing_type"
                }
                add [list $cell $pin $related $type] {class arc} $line
                arc_tables $part [list $cell $pin $related $type]
            }
            group/internal_power {
                set related [simple [dict get $part body] related_pin]
                if {$related eq ""} {
                    set related -
                }
                add [list $cell $pin $related internal_power] {class arc} $line
                arc_tables $part [list $cell $pin $related internal_power]
            }
            default {
                if {[dict get $part kind] ne "simple"} {
                    error "line $line: $name in pin $pin of $cell"
                }
            }
        }
    }
}

proc compare_liberty::cell {statement} {
    upvar 1 model model
    set cell [only_argument $statement]
    add [list $cell] {class cell} [dict get $statement line]
    foreach part [dict get $statement body] {
        set name [dict get $part name]
        set line [dict get $part line]
        switch -- [dict get $part kind]/$name {
            simple/cell_leakage_power {
                add [list $cell - - leakage $name] [scalar leakage [dict get $part value] "$name of $cell" $line] $line
            }
            group/leakage_power {
                set when [simple [dict get $part body] when]
                set value [simple [dict get $part body] value]
                if {$value eq ""} {
                    error "line $line: a leakage_power group of $cell without its value"
                }
                add [list $cell - - leakage leakage_power($when)] [scalar leakage $value "leakage of $cell" $line] $line
            }
            group/pin {
                pin $cell $part
            }
            group/pg_pin {
            }
            default {
                if {[dict get $part kind] ne "simple"} {
                    error "line $line: $name in cell $cell"
                }
            }
        }
    }
}

proc compare_liberty::check_units {body} {
    variable units
    dict for {name expected} $units {
        set found ""
        foreach statement $body {
            if {[dict get $statement name] eq $name} {
                set found [expr {[dict get $statement kind] eq "complex"
                    ? [string tolower [dict get $statement arguments]] : [dict get $statement value]}]
            }
        }
        if {$found ne $expected} {
            error "$name is \"$found\" where the compare takes \"$expected\""
        }
    }
}

# The library's name and an ordered dict from key to entry. A key is a cell,
# cell and pin, arc (cell, pin, related pin and timing type or
# internal_power) or a table or scalar, which adds its name to the arc.
proc compare_liberty::read_library {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "cannot read $path: $message"
    }
    if {[catch {
        set top [parse $text]
        if {[llength $top] == 0 || [dict get [lindex $top 0] kind] ne "group"
                || [dict get [lindex $top 0] name] ne "library"} {
            error "no library group"
        }
        if {[llength $top] > 1} {
            error "line [dict get [lindex $top 1] line]: [dict get [lindex $top 1] name] after the library group"
        }
        set library [lindex $top 0]
        check_units [dict get $library body]

        set model {}
        foreach statement [dict get $library body] {
            set name [dict get $statement name]
            if {[dict get $statement kind] ne "group"
                    || $name in {operating_conditions lu_table_template power_lut_template}} {
                continue
            }
            if {$name ne "cell"} {
                error "line [dict get $statement line]: $name in the library"
            }
            cell $statement
        }
    } message]} {
        error "$path: $message"
    }
    list [only_argument $library] $model
}

# Comparing

# Limit of one entry (file units). A share is of the larger magnitude of
# OLD's and NEW's entry, and for energy of the largest magnitude over both
# tables, so swapping the files keeps every limit. That largest magnitude
# is never below the entry's, so it alone sets the energy limit.
proc compare_liberty::limit {class old new largest} {
    variable delay_ps
    variable delay_pct
    variable energy_pct
    variable constraint_ps
    variable capacitance_pct
    variable leakage_pct
    set magnitude [expr {max(abs($old), abs($new))}]
    switch -- $class {
        delay {
            expr {max($delay_ps / 1000.0, $delay_pct / 100.0 * $magnitude)}
        }
        energy {
            expr {$energy_pct / 100.0 * $largest}
        }
        constraint {
            expr {$constraint_ps / 1000.0}
        }
        capacitance {
            expr {$capacitance_pct / 100.0 * $magnitude}
        }
        leakage {
            expr {$leakage_pct / 100.0 * $magnitude}
        }
    }
}

proc compare_liberty::place {entry index} {
    set columns [dict get $entry columns]
    switch -- [dict get $entry dimensions] {
        0 {return ""}
        1 {return " at \[$index\]"}
    }
    return " at \[[expr {$index / $columns}],[expr {$index % $columns}]\]"
}

proc compare_liberty::shown {class value} {
    variable shown
    format "%.4f %s" [expr {$value * 1000.0}] [dict get $shown $class]
}

proc compare_liberty::same_numbers {old new} {
    if {[llength $old] != [llength $new]} {
        return 0
    }
    foreach a $old b $new {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# Largest difference of two tables of one key and whether any entry is past
# its limit, as a dict of largest, at, past (a count), worst and text
proc compare_liberty::compare_tables {old new} {
    variable slack
    if {[dict get $old template] ne [dict get $new template]} {
        return [dict create past 1 text "template [dict get $old template] against [dict get $new template]"]
    }
    foreach name {index_1 index_2} {
        if {![same_numbers [dict get $old $name] [dict get $new $name]]} {
            return [dict create past 1 text "$name differs"]
        }
    }

    set class [dict get $old class]
    set values [concat [dict get $old values] [dict get $new values]]
    set largest_magnitude [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    set largest 0.0
    set at 0
    set past 0
    set worst ""
    set worst_share 0.0
    set index 0
    foreach a [dict get $old values] b [dict get $new values] {
        set difference [expr {abs($a - $b)}]
        set limit [limit $class $a $b $largest_magnitude]
        if {$difference > $largest} {
            set largest $difference
            set at $index
        }
        if {$difference > $limit + $slack} {
            incr past
            set share [expr {$difference / max($limit, $slack)}]
            if {$share > $worst_share} {
                set worst_share $share
                set worst [list $index $difference $limit]
            }
        }
        incr index
    }

    set text "largest [shown $class $largest][place $old $at]"
    if {$past > 0} {
        lassign $worst index difference limit
        if {[dict get $old dimensions] > 0} {
            append text ", $past of [llength [dict get $old values]] entries past, worst[place $old $index] [shown $class $difference]"
        }
        append text " where [shown $class $limit] is allowed"
    }
    dict create largest $largest at $at past $past worst $worst text $text
}

proc compare_liberty::level {key} {
    switch -- [llength $key] {
        1 {return cell}
        2 {return pin}
        4 {return arc}
    }
    return [expr {[lindex $key 3] in {pin leakage} ? "value" : "table"}]
}

# Lines of the comparison and the counts of tables and of those past
proc compare_liberty::compare {old_model new_model} {
    set lines {}
    set total 0
    set past 0
    set missing [dict create]
    set keys [dict keys $old_model]
    foreach key [dict keys $new_model] {
        if {![dict exists $old_model $key]} {
            lappend keys $key
        }
    }

    foreach key $keys {
        set in_old [dict exists $old_model $key]
        set in_new [dict exists $new_model $key]
        set level [level $key]
        if {!($in_old && $in_new)} {
            set inside 0
            foreach length {1 2 4} {
                if {[llength $key] > $length && [dict exists $missing [lrange $key 0 [expr {$length - 1}]]]} {
                    set inside 1
                }
            }
            if {$inside} {
                continue
            }
            dict set missing $key 1
            incr total
            incr past
            lappend lines "[join $key] $level only in [expr {$in_old ? "OLD" : "NEW"}] PAST"
            continue
        }
        if {$level in {cell pin arc}} {
            continue
        }

        set outcome [compare_tables [dict get $old_model $key] [dict get $new_model $key]]
        incr total
        if {[dict get $outcome past] > 0} {
            incr past
            lappend lines "[join $key] [dict get $outcome text] PAST"
        } else {
            lappend lines "[join $key] [dict get $outcome text] ok"
        }
    }
    list $lines $total $past
}

proc compare_liberty::header {old new} {
    variable delay_ps
    variable delay_pct
    variable energy_pct
    variable constraint_ps
    variable capacitance_pct
    variable leakage_pct
    set limits [format "delay and transition %g %% or %g ps, energy %g %% of the entry or of the table's largest magnitude,\
        constraint %g ps, pin capacitance %g %%, leakage %g %% (gated)" \
        $delay_pct $delay_ps $energy_pct $constraint_ps $capacitance_pct $leakage_pct]
    return "compare_liberty: OLD $old against NEW $new; limits $limits; each % is of the larger magnitude\
        of OLD and NEW and places are \[index_1,index_2\] from 0"
}

proc compare_liberty::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh compare_liberty.tcl OLD NEW"
        return 2
    }
    lassign $arguments old new
    puts [header $old $new]
    flush stdout
    if {[catch {
        lassign [read_library $old] - old_model
        lassign [read_library $new] - new_model
        lassign [compare $old_model $new_model] lines total past
    } message]} {
        puts stderr "compare_liberty: $message"
        return 1
    }

    foreach line $lines {
        puts $line
    }
    flush stdout
    if {$total == 0} {
        puts stderr "compare_liberty: no tables to compare"
        return 1
    }
    if {$past > 0} {
        puts stderr "compare_liberty: $past of $total tables past tolerance"
        return 1
    }
    puts "compare_liberty: $total tables, all within tolerance"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [compare_liberty::main $argv]
}
