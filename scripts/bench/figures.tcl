# Reading "name = number" figures from ngspice output

package require Tcl 8.6

namespace eval figures {}

# Numbers in SPICE form: 1.2e-16, 0.5f, 3p
proc figures::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "not a number: \"$text\""
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc figures::read_input {path description} {
    if {![file readable $path]} {
        error "no $description $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Statements of a SPICE file as pairs of line number and text: continuation
# lines joined to their statement, blank and comment lines dropped
proc figures::spice_statements {path description} {
    set text [read_input $path $description]
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path line $number: a continuation line with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Each named figure must be in the log once, as a number. Other lines are
# passed over.
proc figures::read_log {path names} {
    set text [read_input $path "bench output"]

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path gives $name twice"
        }
        if {[catch {spice_number $value} number]} {
            error "$path gives $name as \"$value\", not a number"
        }
        dict set found $name $number
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path has no figure $name"
        }
    }
    return $found
}

# Ratio of a measured figure to a calculated one, and whether it lies
# within limit either way
proc figures::ratio_within {measured calculated limit} {
    if {$calculated <= 0} {
        error "the calculated figure is $calculated, so there is nothing to compare"
    }
    set ratio [expr {$measured / $calculated}]
    set pass [expr {$ratio >= 1.0 / $limit && $ratio <= $limit}]
    return [dict create ratio $ratio pass $pass]
}

# Print figures as "name = value" lines, then the verdict of a comparison.
# Returns the exit code: 0 when the ratio is within its limit.
proc figures::report {script figures verdict agrees differs} {
    dict for {name value} $figures {
        puts [format "%-18s = %.4g" $name $value]
    }
    puts [format "%-18s = %.4g" ratio [dict get $verdict ratio]]
    if {![dict get $verdict pass]} {
        puts stderr "$script: $differs"
        return 1
    }
    puts "$script: $agrees"
    return 0
}

# signoff's spec/values.csv: a dict of "row corner" to value. Every line must parse.
proc figures::read_values {path} {
    set text [figures::read_input $path "values"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's heading"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unparsed line: $line"
        }
        lassign $fields row corner value
        if {![string is double -strict $value]} {
            error "$path: $row at $corner is \"$value\", not a number"
        }
        dict set values "$row $corner" $value
    }
    return $values
}

proc figures::value {values row corner} {
    if {![dict exists $values "$row $corner"]} {
        error "no value of $row at $corner"
    }
    dict get $values "$row $corner"
}
