# Write the library's CDL from the cells' schematics, in the kit's form
#   tclsh scripts/magic/write_cdl.tcl OUTPUT CELL ...
# Run from the project's root. Each cell's schematic is cells/CELL/CELL.spice
# and the pin directions come from lef/CELL.lef.

source [file join [file dirname [file normalize [info script]]] .. bench figures.tcl]

proc fail {message} {
    puts stderr "write_cdl: $message"
    exit 1
}

# Pin directions of a cell's LEF, as the kit's CDL writes them: supplies
# are inputs there
proc pin_directions {path} {
    set directions [dict create]
    set pin ""
    foreach line [split [figures::read_input $path LEF] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                dict set directions $pin ""
            }
            DIRECTION {
                if {$pin eq ""} {
                    continue
                }
                switch -- [lindex $words 1] {
                    INPUT - INOUT {
                        dict set directions $pin I
                    }
                    OUTPUT {
                        dict set directions $pin O
                    }
                    default {
                        fail "$path: pin $pin has the direction [lindex $words 1]"
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    dict for {pin direction} $directions {
        if {$direction eq ""} {
            fail "$path: pin $pin has no direction"
        }
    }
    return $directions
}

# The kit breaks its lines before 80 characters and continues them with "+"
proc wrap {first words {continuation "+"}} {
    set lines {}
    set line $first
    foreach word $words {
        if {[string length "$line $word"] > 80} {
            lappend lines $line
            set line "$continuation $word"
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc number {text} {
    return [regexp {^[0-9]+(\.[0-9]+)?$} $text]
}

proc cdl_cell {cell} {
    set schematic cells/$cell/$cell.spice
    set lef lef/$cell.lef
    set directions [pin_directions $lef]
    set ports {}
    set devices {}
    set ended 0

    foreach statement [figures::spice_statements $schematic schematic] {
        lassign $statement line text
        set where "$schematic line $line"
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {$ended} {
            fail "$where: a statement after .ends"
        }
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] ne $cell || [llength $ports] > 0} {
                fail "$where: the file must hold one subcircuit, $cell"
            }
            set ports [lrange $words 2 end]
            if {[llength $ports] == 0} {
                fail "$where: $cell has no ports"
            }
            continue
        }
        if {[llength $ports] == 0} {
            fail "$where: a statement outside the subcircuit"
        }
        if {$keyword eq ".ends"} {
            set ended 1
            continue
        }
        if {[string index $keyword 0] ne "m"} {
            fail "$where: only MOS devices are written, not: $text"
        }

        # name, drain, gate, source, body, model, then w and l (and m)
        if {[llength $words] < 8} {
            fail "$where: a MOS device needs four nodes, a model, w and l: $text"
        }
        lassign $words name drain gate source body model
        if {![regexp {^sky130_fd_pr__([a-z0-9_]+)$} $model -> short]} {
            fail "$where: $model is not a sky130_fd_pr device"
        }
        set values [dict create m 1]
        foreach parameter [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(.*)$} $parameter -> key value] \
                    || [string tolower $key] ni {w l m} || ![number $value]} {
                fail "$where: $parameter is not a w, l or m in um"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                fail "$where: $name has no $key"
            }
        }
        lappend devices [wrap $name [list $drain $gate $source $body $short \
            m=[dict get $values m] w=[dict get $values w] l=[dict get $values l] mult=1]]
    }
    if {!$ended} {
        fail "$schematic: no .ends"
    }
    if {[llength $devices] == 0} {
        fail "$schematic: $cell has no devices"
    }

    set pins {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "$lef has no pin $port"
        }
        lappend pins $port:[dict get $directions $port]
    }
    foreach pin [dict keys $directions] {
        if {$pin ni $ports} {
            fail "$schematic has no port $pin, which $lef has"
        }
    }

    return [join [list \
        [wrap ".SUBCKT $cell" $ports] \
        [wrap "*.PININFO" $pins "*.PININFO"] \
        {*}$devices \
        ".ENDS $cell"] \n]
}

if {$argc < 2} {
    fail "usage: tclsh scripts/magic/write_cdl.tcl OUTPUT CELL ..."
}
set output [lindex $argv 0]
set text "* kolm cells in the kit's CDL form\n"
append text "* Generated by scripts/magic/write_cdl.tcl from cells/CELL/CELL.spice, with the\n"
append text "* pin directions of lef/CELL.lef; edit those, not this file.\n"
foreach cell [lrange $argv 1 end] {
    if {[catch {cdl_cell $cell} subcircuit]} {
        fail $subcircuit
    }
    append text "\n$subcircuit\n"
}

file mkdir [file dirname $output]
set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
puts "write_cdl: [expr {$argc - 1}] cells -> $output"
