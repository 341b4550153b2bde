# scripts/magic/write_cdl.tcl on the real cells, damaged schematics and LEF

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cdl_cases [file join $cases_dir cdl]
set static kolm__and3_static_1
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set cells {kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1
           kolm__and3_domino_footless_1 kolm__and3_static_1}

# Run the writer in a folder laid out as the project. Returns status, the
# script's message and the CDL written, if any.
proc write_cdl {folder args} {
    global project_root
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec tclsh [file join $project_root scripts magic write_cdl.tcl] \
            out/kolm.cdl {*}$args 2>@1} message]
    } finally {
        cd $here
    }
    set path [file join $folder out kolm.cdl]
    set text [expr {[file exists $path] ? [read_text $path] : ""}]
    return [list [expr {$status ? "failure" : "success"}] \
        [lsearch -inline -glob [split $message \n] "write_cdl: *"] $text]
}

# The static cell with a schematic and a LEF from the cases or the project
proc static_project {schematic {lef ""}} {
    global project_root static cdl_cases
    set folder [make_scratch cdl]
    file mkdir [file join $folder cells $static] [file join $folder lef]
    if {$schematic ne ""} {
        set source [file join $cdl_cases $schematic]
        if {$schematic eq "real"} {
            set source [file join $project_root cells $static $static.spice]
        }
        file copy $source [file join $folder cells $static $static.spice]
    }
    set lef_source [file join $project_root lef $static.lef]
    if {$lef ne ""} {
        set lef_source [file join $cdl_cases $lef]
    }
    file copy $lef_source [file join $folder lef $static.lef]
    return $folder
}

proc rejects {schematic {lef ""}} {
    global static
    lrange [write_cdl [static_project $schematic $lef] $static] 0 1
}

# The static cell's block of a CDL, from .SUBCKT to .ENDS
proc subcircuit {text name} {
    set first [string first ".SUBCKT $name " $text]
    set last [string first ".ENDS $name" $text]
    return [string range $text $first [expr {$last + [string length ".ENDS $name"] - 1}]]
}

# netgen compares one cell of a CDL with its schematic. Returns the result
# line and every property error other than the kit's mult, which netgen
# does not know.
proc netgen_compare {cdl cell schematic} {
    global pdk_root
    set folder [make_scratch netgen]
    set report [file join $folder report.txt]
    set setup [file join $pdk_root sky130A libs.tech netgen sky130A_setup.tcl]
    exec netgen -batch lvs [list $cdl $cell] [list $schematic $cell] $setup $report \
        < /dev/null > [file join $folder netgen.log] 2>@1
    set lines [split [read_text $report] \n]
    set result [lsearch -inline -glob $lines "Final result:*"]
    set errors {}
    set in_properties 0
    foreach line $lines {
        if {[string match "Property mult in circuit* has no matching property*" $line]} {
            continue
        }
        if {[regexp {^\s*(W|L|M|mult|nf) circuit1:} $line]
                || [string match "Property * has no matching property*" $line]} {
            lappend errors [string trim $line]
        }
    }
    return [list $result $errors]
}

# real cells
test cdl-real-cells {the four cells are written in the kit's form} -body {
    set folder [make_scratch cdl]
    foreach cell $cells {
        file mkdir [file join $folder cells $cell]
        file copy [file join $project_root cells $cell $cell.spice] [file join $folder cells $cell]
        file mkdir [file join $folder lef]
        file copy [file join $project_root lef $cell.lef] [file join $folder lef]
    }
    set ::real_cdl [file join $folder out kolm.cdl]
    lassign [write_cdl $folder {*}$cells] status message text
    list $status [regexp -all -line {^\.SUBCKT } $text] [regexp -all -line {^\.ENDS } $text] \
        [regexp -all -line {^\*\.PININFO } $text]
} -result {success 4 4 4}

test cdl-static-text {the static cell's subcircuit as the kit writes one} -body {
    subcircuit [read_text $real_cdl] $static
} -result [join {
    ".SUBCKT kolm__and3_static_1 A B C VGND VNB VPB VPWR X"
    "*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O"
    "Ma nand A n1 VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1"
    "Mb n1 B n2 VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1"
    "Mc n2 C VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1"
    "Mpa nand A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1"
    "Mpb nand B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1"
    "Mpc nand C VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1"
    "Minvp X nand VPWR VPB pfet_01v8_hvt m=1 w=1 l=0.15 mult=1"
    "Minvn X nand VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1"
    ".ENDS kolm__and3_static_1"} \n]

# A second reading of the CDL: netgen matches each cell with its schematic,
# devices and sizes
foreach cell $cells {
    test cdl-netgen-$cell "netgen matches $cell in the CDL with its schematic" -body {
        netgen_compare $real_cdl $cell [file join $project_root cells $cell $cell.spice]
    } -result {{Final result: Circuits match uniquely.} {}}
}

test cdl-netgen-width {the comparison catches a width written wrong} -body {
    set folder [make_scratch netgen]
    set wrong [file join $folder wrong.cdl]
    set channel [open $wrong w]
    puts -nonewline $channel [string map {"w=1 l=0.15" "w=1.5 l=0.15"} [read_text $real_cdl]]
    close $channel
    lindex [netgen_compare $wrong $static [file join $project_root cells $static $static.spice]] 1
} -match glob -result {{W circuit1: 1.5 *circuit2: 1 *}}

# statements and lines
test cdl-continued {continuation lines give the same CDL} -body {
    set text [lindex [write_cdl [static_project continued.spice] $static] 2]
    expr {[subcircuit $text $static] eq [subcircuit [read_text $real_cdl] $static]}
} -result 1

test cdl-wrapped {lines past 80 characters are continued, and join back whole} -body {
    set text [lindex [write_cdl [static_project long_names.spice] $static] 2]
    set lines [split [string trimright $text \n] \n]
    set longest [tcl::mathfunc::max {*}[lmap line $lines {string length $line}]]
    set joined [string map {"\n+ " " "} $text]
    list [expr {$longest <= 80}] [llength [lsearch -all -glob $lines "+ *"]] \
        [expr {[string first "Ma_device_with_a_long_name nand_node_with_a_long_name_for_wrapping A n1 VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1" $joined] >= 0}]
} -result {1 6 1}

# inputs that must fail
test cdl-usage {no cell given} -body {
    lrange [write_cdl [static_project real]] 0 1
} -match glob -result {failure {write_cdl: usage*}}

test cdl-missing-schematic {a cell without a schematic} -body {
    rejects ""
} -match glob -result {failure {write_cdl: no schematic cells/kolm__and3_static_1/*}}

test cdl-resistor {an element that is not a MOS device} -body {
    rejects resistor.spice
} -match glob -result {failure {write_cdl: *only MOS devices*Rseries*}}

test cdl-no-width {a device without w} -body {
    rejects no_width.spice
} -match glob -result {failure {write_cdl: *Mb has no w}}

test cdl-suffix {a size with a unit suffix} -body {
    rejects suffix.spice
} -match glob -result {failure {write_cdl: *w=0.65u*}}

test cdl-extra-parameter {a parameter the writer does not carry} -body {
    rejects extra_parameter.spice
} -match glob -result {failure {write_cdl: *nf=2*}}

test cdl-other-model {a model without the kit's prefix} -body {
    rejects other_model.spice
} -match glob -result {failure {write_cdl: *nfet_01v8 is not a sky130_fd_pr device}}

test cdl-short-device {a device with three nodes} -body {
    rejects short_device.spice
} -match glob -result {failure {write_cdl: *four nodes*}}

test cdl-no-ends {a subcircuit without .ends} -body {
    rejects no_ends.spice
} -match glob -result {failure {write_cdl: *no .ends}}

test cdl-after-ends {a device after .ends} -body {
    rejects after_ends.spice
} -match glob -result {failure {write_cdl: *after .ends}}

test cdl-outside {a device before .subckt} -body {
    rejects outside.spice
} -match glob -result {failure {write_cdl: *outside the subcircuit}}

test cdl-two-subckts {a second subcircuit} -body {
    rejects two_subckts.spice
} -match glob -result {failure {write_cdl: *one subcircuit*}}

test cdl-other-name {a subcircuit named for another cell} -body {
    rejects other_name.spice
} -match glob -result {failure {write_cdl: *one subcircuit, kolm__and3_static_1}}

test cdl-no-devices {a subcircuit without devices} -body {
    rejects no_devices.spice
} -match glob -result {failure {write_cdl: *no devices}}

test cdl-extra-port {a port that the LEF lacks} -body {
    rejects extra_port.spice
} -match glob -result {failure {write_cdl: *has no pin EXTRA}}

test cdl-missing-port {a LEF pin that the schematic lacks} -body {
    rejects missing_port.spice
} -match glob -result {failure {write_cdl: *has no port C*}}

test cdl-no-direction {a LEF pin without a direction} -body {
    rejects real no_direction.lef
} -match glob -result {failure {write_cdl: *pin B has no direction}}

test cdl-feedthru {a LEF pin whose direction the kit's CDL has no letter for} -body {
    rejects real feedthru.lef
} -match glob -result {failure {write_cdl: *pin B has the direction FEEDTHRU}}

test cdl-nothing-on-failure {a failed run leaves no CDL} -body {
    lindex [write_cdl [static_project resistor.spice] $static] 2
} -result {}

remove_scratch
cleanupTests
