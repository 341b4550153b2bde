# Every hook of ours must still run, so each KOLM_HOOK_<variable> that the
# fragment exports must hold our script twice, or our script and a script of
# the design's with a source line that names ours. A design's hook that
# leaves ours out otherwise fails much later, as ODB-0370 in CTS for
# PRE_CTS_TCL, naming neither the variable nor our script.
proc kolm_check_hooks {environment} {
    set hooks [lsort [lsearch -all -inline -glob [dict keys $environment] KOLM_HOOK_*]]
    if {[llength $hooks] == 0} {
        error "kolm: no KOLM_HOOK_ variable in the environment; the flow must run with flow/kolm.mk included"
    }
    foreach hook $hooks {
        set variable [string range $hook [string length KOLM_HOOK_] end]
        set words [string trim [dict get $environment $hook]]
        set ours [lindex [split $words] 0]
        set value [string trim [string range $words [string length $ours] end]]
        if {$ours eq ""} {
            error "kolm: $hook is empty; the flow must run with flow/kolm.mk included"
        }
        if {$value eq $ours} {
            continue
        }
        if {$value eq ""} {
            error "kolm: $variable is empty, so $ours never runs; set $variable to a script that sources it"
        }
        if {[catch {open $value r} channel]} {
            error "kolm: $variable names $value, which cannot be read; that script must source $ours"
        }
        set text [read $channel]
        close $channel
        set name [string map {. \\.} [file tail $ours]]
        set pattern [string map [list NAME $name] {(?n)^(?![ \t]*#).*(?:^|[;\{\[])[ \t]*source[ \t]+.*\mNAME\M}]
        if {![regexp $pattern $text]} {
            error "kolm: $variable is set to $value, which does not source $ours; add \"source $ours\" to that script"
        }
    }
    return [llength $hooks]
}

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
