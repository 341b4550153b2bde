# Paths and scratch folders for the test files

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set project_root [file dirname $tests_dir]
set cases_dir [file join $tests_dir cases]
set cell kolm__and3_domino_keeper_1

# Scratch folders live under the system temp folder so that no test writes
# into the repository. Each process gets its own base, removed by the test
# file when it is done.
proc scratch_base {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    return [file join $base kolm-tests-[pid]]
}

proc make_scratch {name} {
    global scratch_count
    set folder [file join [scratch_base] $name-[incr scratch_count]]
    file mkdir $folder
    return $folder
}

proc remove_scratch {} {
    file delete -force [scratch_base]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and output of a script of ours run as a command
proc script_command {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}
