# flow/kolm.mk, the ORFS fragment, read by make alone and in a user's design

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set fragment [file join $project_root flow kolm.mk]
set hook_variables {PRE_FLOORPLAN_TCL PRE_PDN_TCL POST_PDN_TCL PRE_CTS_TCL POST_CTS_TCL}
set kolm_cells {kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1
                kolm__and3_domino_footless_1 kolm__and3_static_1 kolm__domino_pclk_1}

# Read the fragment from a small makefile, with the given lines before and
# after the include, and print the variables it names, with the given
# environment added. Returns status and make's output, or a dict of the
# variables' values.
proc probe {fragment before after names {environment {}}} {
    set folder [make_scratch flow]
    set makefile [file join $folder probe.mk]
    set channel [open $makefile w]
    puts $channel [join $before \n]
    puts $channel "kolm_probe_before := \$(.VARIABLES)"
    puts $channel "include $fragment"
    puts $channel [join $after \n]
    puts $channel "kolm_probe_added := \$(sort \$(filter-out \$(kolm_probe_before) kolm_probe_before,\$(.VARIABLES)))"
    puts $channel "show:"
    foreach name $names {
        puts $channel "\t@echo '$name=\$($name)'"
    }
    close $channel
    set status [catch {exec env -u PRE_CTS_TCL -u DONT_USE_CELLS {*}$environment make -s -f $makefile show 2>@1} output]
    if {$status} {
        return [list failure $output]
    }
    set values [dict create]
    foreach line [split $output \n] {
        regexp {^([A-Za-z_]+)=(.*)$} $line -> name value
        dict set values $name $value
    }
    return $values
}

proc sky130hd_probe {names {before {}} {after {}}} {
    global fragment
    probe $fragment [list "PLATFORM = sky130hd" {*}$before] $after $names
}

# what the fragment sets
test flow-variables {the fragment adds the library's variables and no others} -body {
    dict get [sky130hd_probe {kolm_probe_added}] kolm_probe_added
} -result [lsort [concat {ADDITIONAL_GDS ADDITIONAL_LEFS ADDITIONAL_LIBS ADDITIONAL_SITES DONT_USE_CELLS
    KOLM_CELLS KOLM_GDS KOLM_KIT_SS_LIB KOLM_ROOT KOLM_SS_LIB KOLM_TT_LIB kolm_hook} $hook_variables \
    [lmap variable $hook_variables {string cat KOLM_HOOK_ $variable}]]]

test flow-root {KOLM_ROOT is the checkout that holds the fragment} -body {
    dict get [sky130hd_probe KOLM_ROOT] KOLM_ROOT
} -result $project_root

test flow-dont-use {the don't-use list gains our cells and keeps the design's own} -body {
    dict get [sky130hd_probe DONT_USE_CELLS {"DONT_USE_CELLS = sky130_fd_sc_hd__probe_p_8"}] DONT_USE_CELLS
} -result [list sky130_fd_sc_hd__probe_p_8 {*}$kolm_cells]

test flow-views {LEF, GDS and Liberty of both corners exist where the fragment names them} -body {
    set values [sky130hd_probe {ADDITIONAL_LEFS ADDITIONAL_GDS ADDITIONAL_LIBS KOLM_SS_LIB ADDITIONAL_SITES}]
    set files [concat {*}[lmap name {ADDITIONAL_LEFS ADDITIONAL_GDS ADDITIONAL_LIBS KOLM_SS_LIB} {dict get $values $name}]]
    list [llength $files] [llength [lmap path $files {if {[file isfile $path]} {set path} else continue}]] \
        [file tail [dict get $values ADDITIONAL_LIBS]] [file tail [dict get $values KOLM_SS_LIB]] \
        [dict get $values ADDITIONAL_SITES]
} -result {13 13 kolm__tt_025C_1v80.lib kolm__ss_100C_1v60.lib kolm_dbl}

test flow-hooks {each hook is a script of the fragment's folder} -body {
    set names {PRE_FLOORPLAN_TCL PRE_PDN_TCL POST_PDN_TCL PRE_CTS_TCL POST_CTS_TCL}
    set values [sky130hd_probe $names]
    lmap name $names {
        set path [dict get $values $name]
        expr {[file isfile $path] && [file dirname $path] eq [file join $project_root flow]}
    }
} -result {1 1 1 1 1}

test flow-own-hook-after {a design's own hook set after the include takes the step} -body {
    dict get [sky130hd_probe PRE_CTS_TCL {} {"PRE_CTS_TCL = /design/pre_cts.tcl"}] PRE_CTS_TCL
} -result /design/pre_cts.tcl

# The KOLM_HOOK_ variables as the fragment exports them, with the given
# lines after the include
proc fragment_hooks {{after {}}} {
    global hook_variables
    sky130hd_probe [lmap variable $hook_variables {string cat KOLM_HOOK_ $variable}] {} $after
}
set fragment_environment [fragment_hooks]

test flow-hook-values {each KOLM_HOOK_ variable holds our script and the variable's final value} -body {
    set values [fragment_hooks {"PRE_CTS_TCL = /design/pre_cts.tcl"}]
    lmap variable $hook_variables {
        lassign [dict get $values KOLM_HOOK_$variable] ours final
        list $variable [expr {[file dirname $ours] eq [file join $project_root flow]}] \
            [expr {$final eq $ours ? "ours" : $final}]
    }
} -result {{PRE_FLOORPLAN_TCL 1 ours} {PRE_PDN_TCL 1 ours} {POST_PDN_TCL 1 ours} {PRE_CTS_TCL 1 /design/pre_cts.tcl} {POST_CTS_TCL 1 ours}}

# The hooks' check, with PRE_CTS_TCL set to the given script
source [file join $project_root flow kolm_instances.tcl]
proc check_pre_cts {script} {
    set environment $::fragment_environment
    dict set environment KOLM_HOOK_PRE_CTS_TCL "[file join $::project_root flow pre_cts.tcl] $script"
    kolm_check_hooks $environment
}

test flow-hook-check-ours {the fragment's own hooks pass the check} -body {
    kolm_check_hooks $fragment_environment
} -result 5

test flow-hook-check-sourced {a design's script with a source line that names ours passes, as a path or a file join} -body {
    lmap name {sources_path sources_join} {check_pre_cts [file join $cases_dir flow hooks $name.tcl]}
} -result {5 5}

test flow-hook-check-commented {a source line behind a comment fails, naming the variable and our script} -body {
    check_pre_cts [file join $cases_dir flow hooks commented.tcl]
} -returnCodes error -match glob -result "kolm: PRE_CTS_TCL is set to */commented.tcl, which does not source [file join $project_root flow pre_cts.tcl]; add *"

test flow-hook-check-other-name {a source line that names another script ending in ours fails} -body {
    check_pre_cts [file join $cases_dir flow hooks other_name.tcl]
} -returnCodes error -match glob -result "kolm: PRE_CTS_TCL is set to */other_name.tcl, which does not source *"

test flow-hook-check-empty {an empty hook variable fails} -body {
    check_pre_cts ""
} -returnCodes error -match glob -result "kolm: PRE_CTS_TCL is empty, so */flow/pre_cts.tcl never runs*"

test flow-hook-check-missing-script {a hook script that cannot be read fails} -body {
    check_pre_cts [file join $cases_dir flow hooks nosuch.tcl]
} -returnCodes error -match glob -result "kolm: PRE_CTS_TCL names */nosuch.tcl, which cannot be read*"

test flow-hook-check-no-fragment {hooks run without the fragment's variables fail} -body {
    kolm_check_hooks [dict create PATH /usr/bin]
} -returnCodes error -result {kolm: no KOLM_HOOK_ variable in the environment; the flow must run with flow/kolm.mk included}

test flow-hook-check-garbled {a KOLM_HOOK_ variable without our script fails} -body {
    kolm_check_hooks [dict create KOLM_HOOK_PRE_CTS_TCL "  "]
} -returnCodes error -result {kolm: KOLM_HOOK_PRE_CTS_TCL is empty; the flow must run with flow/kolm.mk included}

# designs the fragment refuses
test flow-own-hook-before {a design's own hook set before the include is refused by name} -body {
    sky130hd_probe PRE_CTS_TCL {"PRE_CTS_TCL = /design/pre_cts.tcl"}
} -match glob -result {failure {*kolm: PRE_CTS_TCL is already set to /design/pre_cts.tcl*}}

test flow-platform {another platform is refused} -body {
    probe $fragment {"PLATFORM = nokit"} {} KOLM_ROOT
} -match glob -result {failure {*kolm: the cells are drawn for sky130hd, and PLATFORM is "nokit"*}}

test flow-no-platform {a design that sets PLATFORM after the include is refused} -body {
    probe $fragment {} {"PLATFORM = sky130hd"} KOLM_ROOT
} -match glob -result {failure {*PLATFORM is ""*}}

test flow-no-kit-ss-lib {a machine without the kit's ss Liberty is refused, naming the file} -body {
    probe $fragment {"PLATFORM = sky130hd"} {} KOLM_ROOT PDK_ROOT=/nokit
} -match glob -result {failure {*kolm: no kit Liberty at /nokit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib; set PDK_ROOT*}}

test flow-no-gds {a checkout without built GDS names the first missing file} -body {
    set checkout [make_scratch checkout]
    file copy [file join $project_root flow] [file join $checkout flow]
    probe [file join $checkout flow kolm.mk] {"PLATFORM = sky130hd"} {} KOLM_ROOT
} -match glob -result [list failure "*kolm: no GDS at */build/gds/kolm__and3_domino_keeper_1.gds; run \"make views\" in *"]

# A user's small design (six flops, two static cells, a keeper cell and a
# latch) through ORFS with the fragment alone, from Verilog to the final GDS
test flow-user-design {a user's design routes with the fragment and its CORNERS lines, and the latch check passes at ss} -body {
    set work [make_scratch user_and]
    set config [file join $cases_dir flow user_and config.mk]
    set log [file join $work flow.log]
    set status [catch {exec timeout 1200 make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config \
        WORK_HOME=$work KOLM_CHECKOUT=$project_root < /dev/null > $log 2>@1}]
    set text [read_text $log]
    set results [file join $work results sky130hd user_and base]
    set netlist [expr {[file exists $results/6_final.v] ? [read_text $results/6_final.v] : ""}]
    set drc [file join $work reports sky130hd user_and base 5_route_drc.rpt]
    puts [join [regexp -all -inline -line {^post_cts: latch.*$} $text] \n]
    list $status \
        [regexp -all -line {^dont_touch( before repair)?: 3 kolm instances$} $text] \
        [regexp -line {^pre_pdn: [1-9][0-9]* kolm_dbl rows set aside$} $text] \
        [regexp -all {PSM-0040\] All shapes on net V(DD|SS) are connected} $text] \
        [regexp -all -line {^\s*kolm__and3_(static|domino_keeper)_1 \S+ } $netlist] \
        [expr {[file exists $drc] && [file size $drc] == 0}] \
        [file exists $results/6_final.gds] \
        [regexp -all -line {^post_cts: latch out\$_DLATCH_P_/GATE at \S+ ns, domino both/CLK at \S+ ns after clk fall: .*margin \+\S+ ns \(ss\)$} $text]
} -result {0 2 1 4 3 1 1 1}

# Final hold slack at the latch after the keeper cell: the routed netlist
# and its parasitics timed by OpenSTA with the kit's Liberty and ours at
# each corner
test flow-user-latch-hold {the user's latch after the keeper cell holds at tt and at ss after routing} -body {
    set results [file join $work results sky130hd user_and base]
    lmap corner {tt ss} {
        set status [catch {exec env CORNER=$corner RESULTS=$results DESIGN=user_and \
            sta -no_init -no_splash -exit [file join $project_root scripts block latch_hold.tcl] < /dev/null 2>@1} output]
        if {![regexp -line {^hold slack (\S+) ([-+][0-9.]+) ns \((?:tt|ss)\)$} $output -> pin slack]} {
            error "no hold slack at $corner:\n$output"
        }
        puts "user_and: final hold slack at $pin $slack ns ($corner)"
        list $status $pin [expr {$slack >= 0}]
    }
} -result {{0 {out$_DLATCH_P_/D} 1} {0 {out$_DLATCH_P_/D} 1}}

# The hooks alone in OpenROAD, on databases of that run: before lines ahead
# of reading the database, the given environment beside the fragment's
# KOLM_HOOK_ values
proc hook_run {odb lines {before {}} {environment {}}} {
    global project_root fragment_environment
    set folder [make_scratch openroad]
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [join $before \n]
    puts $channel "read_db $odb"
    puts $channel "source [file join $project_root flow kolm_instances.tcl]"
    puts $channel [join $lines \n]
    close $channel
    set hooks [dict map {name value} $fragment_environment {string cat $name = $value}]
    set status [catch {exec env {*}[dict values $hooks] {*}$environment \
        openroad -no_init -exit $script < /dev/null 2>@1} output]
    return [list [expr {$status ? "failure" : "success"}] $output]
}

proc user_odb {stage} {
    file join $::work results sky130hd user_and base $stage.odb
}

# The check after CTS in OpenROAD on the user's CTS database, with the
# latch gate moved behind clkbuf_1 cells placed on the latch
proc late_gate_run {buffers} {
    global project_root
    set libraries [sky130hd_probe {KOLM_TT_LIB KOLM_SS_LIB KOLM_KIT_SS_LIB}]
    hook_run [user_odb 4_1_cts] [list \
        "read_sdc [file join $::work results sky130hd user_and base 4_cts.sdc]" \
        "source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl" \
        "set buffers $buffers" \
        {set block [ord::get_db_block]} \
        {set master [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_1]} \
        {set latch [$block findInst {out$_DLATCH_P_}]} \
        {set gate [$latch findITerm GATE]} \
        {set net [$gate getNet]} \
        {lassign [$latch getLocation] x y} \
        {$gate disconnect} \
        {for {set i 1} {$i <= $buffers} {incr i} {
            set inst [odb::dbInst_create $block $master late_gate_$i]
            $inst setLocation $x $y
            $inst setPlacementStatus PLACED
            [$inst findITerm A] connect $net
            set net [odb::dbNet_create $block late_gate_net_$i]
            [$inst findITerm X] connect $net
        }} \
        {$gate connect $net} \
        "source [file join $project_root flow post_cts.tcl]"] \
    [list "read_liberty $::env(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        "read_liberty [dict get $libraries KOLM_TT_LIB]"] \
    [list OBJECTS_DIR=[make_scratch late_gate] KOLM_SS_LIB=[dict get $libraries KOLM_SS_LIB] \
        KOLM_KIT_SS_LIB=[dict get $libraries KOLM_KIT_SS_LIB]]
}

test flow-post-cts-latch-inside {two clkbuf_1 before the latch gate stay inside the bound at ss} -body {
    lassign [late_gate_run 2] status output
    puts [join [regexp -all -inline -line {^post_cts: latch.*$} $output] \n]
    list $status [regexp -line {^post_cts: latch out\$_DLATCH_P_/GATE .* margin \+[0-9.]+ ns \(ss\)$} $output]
} -result {success 1}

test flow-post-cts-latch-late {three clkbuf_1 before the latch gate stop the flow, naming both pins} -body {
    lassign [late_gate_run 3] status output
    puts [join [regexp -all -inline -line {^(?:post_cts: latch|.*kolm: a latch|  \S+/GATE closes).*$} $output] \n]
    list $status [regexp -line {^post_cts: latch out\$_DLATCH_P_/GATE .* margin -[0-9.]+ ns \(ss\)$} $output] \
        [regexp {kolm: a latch that captures a domino X closes too late at ss:\s+out\$_DLATCH_P_/GATE closes [0-9.]+ ns after both/CLK falls} $output]
} -result {failure 1 1}

# A design of ours through ORFS synthesis with its own don't-use list set
# after the include. Synthesis must keep the kolm instances that its
# Verilog names and add none.
set synth_case [file join $cases_dir flow synth_and4]

proc kolm_cells_in {path} {
    lsort [lmap {line cell} [regexp -all -inline -line {^\s*(kolm__\w+)\s} [read_text $path]] {set cell}]
}

proc synthesised_kolm_cells {checkout} {
    global synth_case
    set work [make_scratch synth]
    set log [file join $work flow.log]
    if {[catch {exec timeout 600 make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $synth_case config.mk] \
            WORK_HOME=$work KOLM_CHECKOUT=$checkout synth < /dev/null > $log 2>@1}]} {
        error "synthesis failed:\n[join [lrange [split [read_text $log] \n] end-20 end] \n]"
    }
    kolm_cells_in [file join $work results sky130hd synth_and4 base 1_2_yosys.v]
}

test flow-synth-dont-use {synthesis keeps the instantiated kolm cell and maps no other logic onto one} -body {
    set found [synthesised_kolm_cells $project_root]
    list $found [expr {$found eq [kolm_cells_in [file join $synth_case synth_and4.v]]}]
} -result {kolm__and3_static_1 1}

# The same synthesis on a copy whose Liberty the planted writer wrote from
# this build's characterisation results
test flow-synth-dont-use-planted {without dont_use from the writer, synthesis maps the AND4 onto a domino cell} -body {
    set results [file join $project_root build char]
    if {![file isdirectory [file join $results tt]]} {
        error "no characterisation results in $results"
    }
    set copy [make_scratch no_dont_use]
    foreach folder {flow lef lib scripts} {
        file copy [file join $project_root $folder] [file join $copy $folder]
    }
    file mkdir [file join $copy build]
    file link -symbolic [file join $copy build gds] [file join $project_root build gds]
    exec patch -s -d $copy -p1 < [file join $cases_dir flow no_dont_use.patch]
    set library [file join $copy lib kolm__tt_025C_1v80.lib]
    exec tclsh [file join $copy scripts char characterise.tcl] liberty tt $results $library
    set found [synthesised_kolm_cells $copy]
    set domino [lsearch -all -inline -glob $found kolm__and3_domino_*]
    list [regexp -all {dont_use} [read_text $library]] [expr {[llength $domino] > 0}] \
        [expr {$found eq [kolm_cells_in [file join $synth_case synth_and4.v]]}]
} -result {0 1 0}

# A design's own PRE_CTS_TCL that does not source ours stops the flow in
# the first of our hooks, at floorplan, not at CTS with ODB-0370
test flow-own-hook-unsourced {a design's hook without ours stops the flow at floorplan, naming the variable and our script} -body {
    set hook_work [make_scratch own_hook]
    set hook_log [file join $hook_work flow.log]
    set status [catch {exec timeout 600 make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $cases_dir flow own_hook config.mk] \
        WORK_HOME=$hook_work KOLM_CHECKOUT=$project_root floorplan < /dev/null > $hook_log 2>@1}]
    set text [read_text $hook_log]
    set message "kolm: PRE_CTS_TCL is set to [file join $cases_dir flow own_hook pre_cts.tcl],\
        which does not source [file join $project_root flow pre_cts.tcl]; add"
    list $status [expr {[string first $message $text] >= 0}] \
        [file exists [file join $hook_work results sky130hd user_and base 2_1_floorplan.odb]]
} -result {1 1 0}

# before the PDN step (supplies not connected yet) and after it
test flow-post-pdn-open-supply {post_pdn.tcl refuses a kolm instance that no supply net reaches} -body {
    lassign [hook_run [user_odb 2_3_floorplan_tapcell] [list \
        {set ::kolm_rows {}} "source [file join $project_root flow post_pdn.tcl]"]] status output
    list $status [regexp {is on no supply net} $output]
} -result {failure 1}

test flow-post-pdn-connected {post_pdn.tcl passes the grid that the PDN step built} -body {
    lassign [hook_run [user_odb 2_4_floorplan_pdn] [list \
        {set ::kolm_rows {}} "source [file join $project_root flow post_pdn.tcl]"]] status output
    list $status [regexp -line {^dont_touch after PDN: 3 kolm instances$} $output] \
        [regexp -all {PSM-0040} $output]
} -result {success 1 2}

test flow-pre-pdn-no-rows {pre_pdn.tcl refuses a floorplan without kolm_dbl rows} -body {
    lassign [hook_run [user_odb 2_4_floorplan_pdn] [list \
        {foreach row [[ord::get_db_block] getRows] {if {[[$row getSite] getName] eq "kolm_dbl"} {odb::dbRow_destroy $row}}} \
        "source [file join $project_root flow pre_pdn.tcl]"]] status output
    list $status [regexp {no kolm_dbl row in the floorplan} $output]
} -result {failure 1}

test flow-pre-cts-repair {repair after CTS finds every kolm instance marked} -body {
    lassign [hook_run [user_odb 2_4_floorplan_pdn] [list \
        {proc repair_timing_helper {args} {
            set marked [llength [lmap inst [kolm_instances] {if {[$inst isDoNotTouch]} {set inst} else continue}]]
            puts "repair with $args: $marked marked"
        }} \
        "source [file join $project_root flow pre_cts.tcl]" \
        {puts "marked before repair: [llength [lmap inst [kolm_instances] {if {[$inst isDoNotTouch]} {set inst} else continue}]]"} \
        {repair_timing_helper -setup}]] status output
    list $status [regexp -line {^marked before repair: 0$} $output] \
        [regexp -line {^repair with -setup: 3 marked$} $output]
} -result {success 1 1}

test flow-pre-cts-no-helper {pre_cts.tcl stops where the flow has no repair helper to wrap} -body {
    lassign [hook_run [user_odb 2_4_floorplan_pdn] [list \
        "source [file join $project_root flow pre_cts.tcl]"]] status output
    list $status [regexp {repair_timing_helper} $output]
} -result {failure 1}

remove_scratch
cleanupTests
