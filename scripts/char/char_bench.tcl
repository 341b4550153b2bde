# CPU time of the characteriser against an earlier commit's, side by side
#
#   tclsh scripts/char/char_bench.tcl FOLDER OLD_COMMIT ?JOBS?
#
# Each method runs in a project of its own under FOLDER (emptied first) that
# holds only its scripts and the extracted netlists, so that no run can read
# an earlier table or result. Both run every tt run of the keeper and pclk
# cells and every ss run of the footless cell, JOBS at a time, one ngspice
# thread each. Prints the CPU seconds of each kind of run and in all, and
# writes the same table to FOLDER/bench.md.

package require Tcl 8.6

namespace eval char_bench {
    variable script_dir [file dirname [file normalize [info script]]]
    variable project_root [file dirname [file dirname $script_dir]]
    variable selection {
        tt kolm__and3_domino_keeper_1
        tt kolm__domino_pclk_1
        ss kolm__and3_domino_footless_1
    }
    variable kinds {{delay arc} constraint pins leakage {loading the models}}
}

# A project of one method's scripts and the netlists it characterises
proc char_bench::project {folder commit} {
    variable project_root
    variable selection
    file mkdir [file join $folder build extracted]
    if {$commit eq ""} {
        file mkdir [file join $folder scripts]
        foreach part {char bench} {
            file copy [file join $project_root scripts $part] [file join $folder scripts $part]
        }
    } else {
        exec git -C $project_root archive $commit scripts/char scripts/bench | tar -x -C $folder
    }
    foreach {corner cell} $selection {
        set netlist [file join $project_root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist: run make extract first"
        }
        file copy -force $netlist [file join $folder build extracted]
    }
}

# Every job of a method as {kind-or-deck corner cell name}: the old
# characteriser has one process a run, the new one a deck for many
proc char_bench::jobs {folder} {
    variable selection
    set listed [exec tclsh [file join $folder scripts char characterise.tcl] list]
    set jobs {}
    foreach line [split $listed \n] {
        lassign $line corner cell name
        foreach {wanted_corner wanted_cell} $selection {
            if {$corner eq $wanted_corner && $cell eq $wanted_cell} {
                lappend jobs [list $corner $cell $name]
            }
        }
    }
    if {[llength $jobs] == 0} {
        error "no runs of the selected cells in $folder"
    }
    return $jobs
}

# The kind of an old run from its name
proc char_bench::kind {name} {
    switch -glob -- $name {
        pins {return pins}
        leakage {return leakage}
        *_setup - *_hold {return constraint}
    }
    return {delay arc}
}

# CPU seconds of the children from the second line of bash's "times"
proc char_bench::child_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2
            || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines end] -> um us sm ss]} {
        error "no times in \"[string trim $text]\""
    }
    expr {$um * 60 + $us + $sm * 60 + $ss}
}

# Clock seconds at the start of each run of a new deck's log and at its
# end, as a list of {run seconds}
proc char_bench::run_starts {log} {
    set starts {}
    set name ""
    foreach line [split $log \n] {
        if {[regexp {^run (\S+)\s*$} $line -> found]} {
            set name $found
        } elseif {$name ne "" && [regexp {^clock ([0-9]+\.[0-9]+)$} $line -> seconds]} {
            lappend starts [list $name $seconds]
            set name ""
        }
    }
    if {[llength $starts] < 2 || [lindex $starts end 0] ne "end"} {
        error "a deck log without its run times"
    }
    return $starts
}

proc char_bench::add {name key value} {
    upvar 1 $name table
    if {![dict exists $table $key]} {
        dict set table $key 0.0
    }
    dict set table $key [expr {[dict get $table $key] + $value}]
}

# A new deck's CPU seconds shared over its runs by their clock times, the
# time from its launch to its first run counted as loading the models
proc char_bench::share {seconds launch starts} {
    set total [expr {[lindex $starts end 1] - $launch}]
    if {$total <= 0 || [lindex $starts 0 1] < $launch} {
        error "a deck whose run times do not follow its launch"
    }
    set shares [dict create {loading the models} [expr {$seconds * ([lindex $starts 0 1] - $launch) / $total}]]
    foreach this [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        add shares [kind [lindex $this 0]] [expr {$seconds * ([lindex $next 1] - [lindex $this 1]) / $total}]
    }
    return $shares
}

# Runs the jobs of one method, JOBS at a time; a dict of kind to CPU seconds
proc char_bench::run_method {folder method jobs parallel} {
    variable totals
    variable running
    set script [file join $folder scripts char characterise.tcl]
    set queue $jobs
    set running 0
    set totals {}
    set failed {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job corner cell name
            set target [file join $folder build char $corner $cell]
            if {$method eq "old"} {
                set target [file join $target $name]
            }
            set log [file join $folder build log [join $job _].log]
            file mkdir [file dirname $log]
            set command "tclsh [list $script] run $corner $cell $name [list $target] > [list $log] 2>&1; status=\$?; times; exit \$status"
            set channel [open [list |bash -c $command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list char_bench::finished $channel $method $job $target $log \
                [expr {[clock milliseconds] / 1000.0}]]
            incr running
        }
        vwait char_bench::running
    }
    return $totals
}

# An error in a file event would leave vwait waiting for ever, so any
# failure of a finished job ends the benchmark
proc char_bench::finished {channel method job target log launch} {
    if {[catch {collect $channel $method $job $target $log $launch} message]} {
        puts stderr "char_bench: $method [join $job]: $message"
        exit 1
    }
}

proc char_bench::collect {channel method job target log launch} {
    variable totals
    variable running
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text $output($channel)
    unset output($channel)
    if {$status} {
        error "failed, see $log"
    }
    set seconds [child_seconds $text]
    lassign $job corner cell name
    if {$method eq "old"} {
        dict set shares [kind $name] $seconds
    } else {
        set channel [open [file join $target $name run.log] r]
        set shares [share $seconds $launch [run_starts [read $channel]]]
        close $channel
    }
    dict for {kind value} $shares {
        add totals $kind $value
    }
    incr running -1
}

proc char_bench::table {old_commit old new} {
    variable kinds
    set lines [list "| kind of run | $old_commit (CPU s) | this commit (CPU s) |" "|---|---|---|"]
    set old_total 0.0
    set new_total 0.0
    foreach kind $kinds {
        set before [expr {[dict exists $old $kind] ? [dict get $old $kind] : 0.0}]
        set after [expr {[dict exists $new $kind] ? [dict get $new $kind] : 0.0}]
        set old_total [expr {$old_total + $before}]
        set new_total [expr {$new_total + $after}]
        lappend lines [format "| %s | %.0f | %.0f |" $kind $before $after]
    }
    lappend lines [format "| total | %.0f | %.0f |" $old_total $new_total] "" \
        [format "The new method takes %.2f times the CPU time of %s." [expr {$new_total / $old_total}] $old_commit]
    join $lines \n
}

proc char_bench::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh char_bench.tcl FOLDER OLD_COMMIT ?JOBS?"
        return 2
    }
    lassign $arguments folder old_commit parallel
    if {$parallel eq ""} {
        set parallel 2
    }
    if {[catch {
        file delete -force $folder
        set results {}
        foreach method {old new} commit [list $old_commit ""] {
            set project [file join $folder $method]
            project $project $commit
            dict set results $method [run_method $project $method [jobs $project] $parallel]
        }
        set text [table $old_commit [dict get $results old] [dict get $results new]]
    } message]} {
        puts stderr "char_bench: $message"
        return 1
    }
    set channel [open [file join $folder bench.md] w]
    puts $channel $text
    close $channel
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [char_bench::main $argv]
}
