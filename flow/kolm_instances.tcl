# Instances of the kolm cells in the loaded design, as database objects
proc kolm_instances {} {
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[string match kolm__* [[$inst getMaster] getName]]} {
            lappend found $inst
        }
    }
    if {[llength $found] == 0} {
        error "no kolm instance found"
    }
    return $found
}

proc mark_kolm_instances {value} {
    set kolm [kolm_instances]
    foreach inst $kolm {
        $inst setDoNotTouch $value
    }
    return [llength $kolm]
}

# Nets from a kolm X to a kolm data pin (A, B or C), as database objects
proc kolm_tree_nets {} {
    set found {}
    foreach inst [kolm_instances] {
        set output [$inst findITerm X]
        if {$output eq "NULL"} {
            continue
        }
        set net [$output getNet]
        if {$net eq "NULL" || $net in $found} {
            continue
        }
        foreach iterm [$net getITerms] {
            set load [$iterm getInst]
            if {[string match kolm__* [[$load getMaster] getName]]
                    && [[$iterm getMTerm] getName] in {A B C}} {
                lappend found $net
                break
            }
        }
    }
    return $found
}

# Nets from a precharge clock cell's CLKD or PCLK, as database objects
proc kolm_clock_nets {} {
    set found {}
    foreach inst [kolm_instances] {
        if {![string match kolm__domino_pclk_* [[$inst getMaster] getName]]} {
            continue
        }
        foreach pin {CLKD PCLK} {
            set net [[$inst findITerm $pin] getNet]
            if {$net ne "NULL"} {
                lappend found $net
            }
        }
    }
    return $found
}
