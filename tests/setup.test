# The Makefile's set-up: the kit and the flow it needs, and a views step
# whose Magic wrote nothing

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set static kolm__and3_static_1

# A copy of the project's sources, without build/
proc project_copy {} {
    global project_root
    set copy [make_scratch project]
    foreach name {Makefile flow scripts cells signoff lef lib benches block} {
        file copy [file join $project_root $name] [file join $copy $name]
    }
    return $copy
}

# make in a copy, with the given settings on its command line. Returns the
# status, whether make's output holds a line that matches the pattern, and
# the files under build/.
proc make_in {copy settings goal pattern} {
    set status [catch {exec env -u PDK_ROOT -u FLOW_HOME make -C $copy --no-print-directory \
        {*}$settings $goal < /dev/null 2>@1} output]
    set said [expr {[lsearch -glob [split $output \n] $pattern] >= 0}]
    set built [glob -nocomplain -directory [file join $copy build] -tails */*]
    return [list [expr {$status ? "failure" : "success"}] $said [lsort $built]]
}

test setup-defaults {with neither variable set, make finds the kit and the flow} -body {
    make_in [project_copy] {} build/gds/$static.gds "CELL=$static magic * -rcfile /opt/pdk/sky130A/*"
} -result [list success 1 [list gds/$static.gds lef/$static.lef log/views_$static.log]]

test setup-no-kit {a kit root that does not exist stops make before any step} -body {
    set copy [project_copy]
    make_in $copy [list PDK_ROOT=$copy/nokit] views \
        "Makefile:*: \\*\\*\\* PDK_ROOT: no sky130A kit at $copy/nokit, $copy/nokit/sky130A/libs.tech/magic/sky130A.magicrc is missing.  Stop."
} -result {failure 1 {}}

test setup-no-flow {a flow folder that does not exist stops make before any step} -body {
    set copy [project_copy]
    make_in $copy [list FLOW_HOME=$copy/noflow] views \
        "Makefile:*: \\*\\*\\* FLOW_HOME: no OpenROAD-flow-scripts at $copy/noflow, $copy/noflow/Makefile is missing.  Stop."
} -result {failure 1 {}}

test setup-clean-no-kit {make clean needs neither} -body {
    set copy [project_copy]
    make_in $copy [list PDK_ROOT=$copy/nokit FLOW_HOME=$copy/noflow] clean "rm -rf build"
} -result {success 1 {}}

# The kit's magicrc quits with status 0 when its technology does not load,
# before the views script runs. This rc file does the same.
test setup-views-written-nothing {Magic that writes nothing fails the views step} -body {
    set copy [project_copy]
    make_in $copy [list MAGICRC=[file join $cases_dir views quits.magicrc]] build/gds/$static.gds \
        "views: magic wrote no GDS or LEF for $static"
} -result [list failure 1 [list log/views_$static.log]]

remove_scratch
cleanupTests
