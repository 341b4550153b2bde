# Verilog model of kolm__and3_domino_keeper_1 under iverilog

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set model [file join $project_root cells $cell $cell.v]
set testbench [file join $cases_dir model keeper_tb.v]
set vectors {000 001 010 011 100 101 110 111}

# Both simulator steps raise an error on any failure, so a testbench that
# cannot be built or run fails every test that reads its samples.
proc compile_model {image sources args} {
    file delete -force $image
    if {[catch {exec iverilog -g2012 {*}$args -o $image {*}$sources 2>@1} log]} {
        error "iverilog failed: $log"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    return $image
}

proc simulate {image} {
    if {[catch {exec vvp -n $image 2>@1} log]} {
        error "vvp failed: $log"
    }
    return $log
}

# Collect "sample GROUP STEP X" lines. Any other sample line, or a log
# without the final "done", is an error.
proc parse_samples {log} {
    set samples {}
    set finished 0
    foreach line [split $log \n] {
        if {$line eq "done"} {
            set finished 1
        } elseif {[string match "sample *" $line]} {
            if {![regexp {^sample (\S+) (\S+) ([01xz])$} $line -> group step value]} {
                error "unparsed line: $line"
            }
            dict set samples "$group $step" $value
        }
    }
    if {!$finished} {
        error "the testbench did not finish"
    }
    return $samples
}

proc sample {group step} {
    global samples model testbench
    if {![info exists samples]} {
        set image [compile_model [file join [make_scratch model] keeper_tb.vvp] [list $model $testbench]]
        set samples [parse_samples [simulate $image]]
    }
    if {![dict exists $samples "$group $step"]} {
        error "no sample for $group $step"
    }
    return [dict get $samples "$group $step"]
}

proc samples_of {group steps} {
    lmap step $steps {sample $group $step}
}

# every input vector
test model-vectors-precharge {X is low while CLK is low} -body {
    lmap vector $vectors {sample vector_$vector precharge}
} -result {0 0 0 0 0 0 0 0}

test model-vectors-evaluate {X is A&B&C once CLK rises} -body {
    lmap vector $vectors {sample vector_$vector evaluate}
} -result {0 0 0 0 0 0 0 1}

test model-vectors-clock-fall {X returns low when CLK falls} -body {
    lmap vector $vectors {sample vector_$vector clock_fall}
} -result {0 0 0 0 0 0 0 0}

# input changes while CLK is high
test model-rise-in-evaluate {an input rising during evaluate raises X} -body {
    samples_of rise {before after precharge}
} -result {0 1 0}

test model-fall-in-evaluate {an input falling during evaluate makes X unknown until CLK falls} -body {
    samples_of fall {before after restored precharge}
} -result {1 x x 0}

test model-fall-next-cycle {the cycle after the fall is normal} -body {
    samples_of next {evaluate precharge}
} -result {1 0}

# input changes while CLK is low
test model-fall-in-precharge {an input falling during precharge changes nothing} -body {
    samples_of quiet {set fell rose evaluate evaluate_low precharge}
} -result {0 0 0 1 0 0}

# harness
test model-compile-missing-file {a missing model file is a compile error} -body {
    set image [file join [make_scratch model] missing.vvp]
    compile_model $image [list [file join $project_root cells $cell no_such_model.v] $testbench]
} -returnCodes error -match glob -result {iverilog failed: *no_such_model.v*}

test model-power-pins {the model compiles with USE_POWER_PINS} -body {
    set image [file join [make_scratch model] power_pins.vvp]
    file tail [compile_model $image [list $model] -DUSE_POWER_PINS]
} -result power_pins.vvp

test model-missing-sample {a sample the testbench never printed is an error} -body {
    sample vector_000 never
} -returnCodes error -result {no sample for vector_000 never}

test model-unparsed-sample {a malformed sample line is an error} -body {
    parse_samples "sample vector_000 evaluate 2\ndone"
} -returnCodes error -result {unparsed line: sample vector_000 evaluate 2}

test model-unfinished {a log without "done" is an error} -body {
    parse_samples "sample vector_000 evaluate 0"
} -returnCodes error -result {the testbench did not finish}

remove_scratch
cleanupTests
