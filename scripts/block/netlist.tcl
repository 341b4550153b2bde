# Reader for the flat Verilog netlists that OpenROAD writes

package require Tcl 8.6

namespace eval netlist {}

# Instance name to {cell CELL pins {PIN NET ...}}. Escaped names lose their
# backslash, and an open pin has an empty net. Declarations and assign
# statements are skipped, so a net joined to another by assign has no driver.
proc netlist::parse {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set tokens [regexp -all -inline {\\\S+|[A-Za-z0-9_$']+(?:\[[0-9:]+\])?|\S} $text]
    set count [llength $tokens]
    set instances {}
    set i 0
    while {$i < $count} {
        set token [lindex $tokens $i]
        if {$token eq "endmodule"} {
            incr i
            continue
        }
        if {$token in {module input output inout wire reg tri supply0 supply1 assign}} {
            while {$i < $count && [lindex $tokens $i] ne ";"} {
                incr i
            }
            if {$i == $count} {
                error "netlist: $token statement without its semicolon"
            }
            incr i
            continue
        }

        # cell, instance and named connections
        set cell $token
        set name [string trimleft [lindex $tokens [incr i]] \\]
        if {$name eq "" || [lindex $tokens [incr i]] ne "("} {
            error "netlist: cannot read the statement that begins with $cell"
        }
        set pins {}
        incr i
        while {[lindex $tokens $i] ne ")"} {
            lassign [lrange $tokens $i [expr {$i + 2}]] dot pin open
            if {$dot ne "." || $open ne "("} {
                error "netlist: cannot read the connections of $name"
            }
            incr i 3
            set net ""
            if {[lindex $tokens $i] ne ")"} {
                set net [string trimleft [lindex $tokens $i] \\]
                incr i
            }
            if {[lindex $tokens $i] ne ")"} {
                error "netlist: cannot read pin $pin of $name"
            }
            incr i
            dict set pins $pin $net
            set next [lindex $tokens $i]
            if {$next eq ","} {
                incr i
            } elseif {$next ne ")"} {
                error "netlist: no comma after pin $pin of $name"
            }
        }
        if {[lindex $tokens [incr i]] ne ";"} {
            error "netlist: no semicolon after $name"
        }
        incr i
        if {[dict exists $instances $name]} {
            error "instance $name appears twice"
        }
        dict set instances $name [dict create cell $cell pins $pins]
    }
    return $instances
}

proc netlist::read_file {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set instances [parse $text]
    if {[dict size $instances] == 0} {
        error "no instance in $path"
    }
    return $instances
}

# Output pin names of the kit's cells and ours
proc netlist::is_output {pin} {
    expr {$pin in {X Y Q Q_N HI LO Z SUM COUT GCLK CLKD PCLK}}
}

# Net to the list of {instance pin} that drive it
proc netlist::drivers {instances} {
    set found {}
    dict for {name instance} $instances {
        dict for {pin net} [dict get $instance pins] {
            if {$net ne "" && [is_output $pin]} {
                dict lappend found $net [list $name $pin]
            }
        }
    }
    return $found
}

# Net to the list of {instance pin} on it, drivers and loads alike
proc netlist::net_pins {instances} {
    set found {}
    dict for {name instance} $instances {
        dict for {pin net} [dict get $instance pins] {
            if {$net ne ""} {
                dict lappend found $net [list $name $pin]
            }
        }
    }
    return $found
}

proc netlist::is_constant {net} {
    regexp {^[0-9]*'[bB][01]$} $net
}
