# Verilog models of the footed domino cells under iverilog

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set domino_cells {kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1}
set testbench [file join $cases_dir model domino_tb.v]
set vectors {000 001 010 011 100 101 110 111}

proc model_of {cell} {
    global project_root
    file join $project_root cells $cell $cell.v
}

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

proc run_testbench {cell bench} {
    global logs
    if {![info exists logs($cell,$bench)]} {
        set image [file join [make_scratch model] $cell.vvp]
        compile_model $image [list [model_of $cell] $bench] -DCELL=$cell
        set logs($cell,$bench) [simulate $image]
    }
    return $logs($cell,$bench)
}

proc sample {cell group step {bench {}}} {
    global testbench samples
    if {$bench eq {}} {
        set bench $testbench
    }
    if {![info exists samples($cell,$bench)]} {
        set samples($cell,$bench) [parse_samples [run_testbench $cell $bench]]
    }
    if {![dict exists $samples($cell,$bench) "$group $step"]} {
        error "no sample for $group $step"
    }
    return [dict get $samples($cell,$bench) "$group $step"]
}

proc samples_of {cell group steps {bench {}}} {
    lmap step $steps {sample $cell $group $step $bench}
}

foreach cell $domino_cells {
    # every input vector
    test model-$cell-vectors-precharge {X is low while CLK is low} -body {
        lmap vector $vectors {sample $cell vector_$vector precharge}
    } -result {0 0 0 0 0 0 0 0}

    test model-$cell-vectors-evaluate {X is A&B&C once CLK rises} -body {
        lmap vector $vectors {sample $cell vector_$vector evaluate}
    } -result {0 0 0 0 0 0 0 1}

    test model-$cell-vectors-clock-fall {X returns low when CLK falls} -body {
        lmap vector $vectors {sample $cell vector_$vector clock_fall}
    } -result {0 0 0 0 0 0 0 0}

    # input changes while CLK is high
    test model-$cell-rise-in-evaluate {an input rising during evaluate raises X} -body {
        samples_of $cell rise {before after precharge}
    } -result {0 1 0}

    test model-$cell-fall-in-evaluate {an input falling during evaluate makes X unknown until CLK falls} -body {
        samples_of $cell fall {before after restored precharge}
    } -result {1 x x 0}

    test model-$cell-fall-next-cycle {the cycle after the fall is normal} -body {
        samples_of $cell next {evaluate precharge}
    } -result {1 0}

    # input changes while CLK is low
    test model-$cell-fall-in-precharge {an input falling during precharge changes nothing} -body {
        samples_of $cell quiet {set fell rose evaluate evaluate_low precharge}
    } -result {0 0 0 1 0 0}

    test model-$cell-power-pins {the model compiles with USE_POWER_PINS} -body {
        set image [file join [make_scratch model] power_pins.vvp]
        file tail [compile_model $image [list [model_of $cell]] -DUSE_POWER_PINS]
    } -result power_pins.vvp
}

# footless cell: A, B and C all high while CLK is low is a fight, and X is unknown
set footless kolm__and3_domino_footless_1

test model-footless-vectors-precharge {X is low while CLK is low, unknown for 111} -body {
    lmap vector $vectors {sample $footless vector_$vector precharge}
} -result {0 0 0 0 0 0 0 x}

test model-footless-vectors-evaluate {X is A&B&C once CLK rises} -body {
    lmap vector $vectors {sample $footless vector_$vector evaluate}
} -result {0 0 0 0 0 0 0 1}

test model-footless-vectors-clock-fall {X returns low when CLK falls, unless all inputs are still high} -body {
    lmap vector $vectors {sample $footless vector_$vector clock_fall}
} -result {0 0 0 0 0 0 0 x}

test model-footless-rise-in-evaluate {an input rising during evaluate raises X} -body {
    samples_of $footless rise {before after}
} -result {0 1}

test model-footless-fall-in-evaluate {an input falling during evaluate leaves X high} -body {
    samples_of $footless fall {before after restored}
} -result {1 1 1}

test model-footless-inputs-in-precharge {inputs high through precharge make X unknown until one falls} -body {
    samples_of $footless quiet {set fell rose evaluate evaluate_low precharge}
} -result {x 0 x 1 0 0}

# legal footless cycles: the inputs fall again while CLK is high
set legal_bench [file join $cases_dir model footless_tb.v]

test model-footless-legal-evaluate {X is A&B&C once the inputs have risen} -body {
    lmap vector $vectors {sample $footless legal_$vector evaluate $legal_bench}
} -result {0 0 0 0 0 0 0 1}

test model-footless-legal-held {X holds its evaluate value after the inputs fall, until CLK falls} -body {
    lmap vector $vectors {sample $footless legal_$vector held $legal_bench}
} -result {0 0 0 0 0 0 0 1}

test model-footless-legal-precharge {X is low once CLK falls} -body {
    lmap vector $vectors {sample $footless legal_$vector precharge $legal_bench}
} -result {0 0 0 0 0 0 0 0}

test model-footless-legal-staggered {X stays high while the inputs fall one at a time} -body {
    samples_of $footless staggered {a_fell b_fell c_fell precharge} $legal_bench
} -result {1 1 1 0}

test model-footless-legal-late {X rises only once all three are high together} -body {
    samples_of $footless late {c_rose a_rose held precharge} $legal_bench
} -result {0 1 1 0}

test model-footless-legal-quiet {a legal sequence prints no message} -body {
    lsearch -all -inline -regexp [split [run_testbench $footless $legal_bench] \n] {^footless_tb\.dut: }
} -result {}

test model-footless-power-pins {the footless model compiles with USE_POWER_PINS} -body {
    set image [file join [make_scratch model] footless_power_pins.vvp]
    file tail [compile_model $image [list [model_of $footless]] -DUSE_POWER_PINS]
} -result footless_power_pins.vvp

# static cell
test model-static-vectors {X is A&B&C} -body {
    set image [compile_model [file join [make_scratch model] static.vvp] \
        [list [model_of kolm__and3_static_1] [file join $cases_dir model static_tb.v]]]
    set static_samples [parse_samples [simulate $image]]
    lmap vector $vectors {dict get $static_samples "vector_$vector static"}
} -result {0 0 0 0 0 0 0 1}

test model-static-power-pins {the static model compiles with USE_POWER_PINS} -body {
    set image [file join [make_scratch model] static_power_pins.vvp]
    file tail [compile_model $image [list [model_of kolm__and3_static_1]] -DUSE_POWER_PINS]
} -result static_power_pins.vvp

# harness
test model-compile-missing-file {a missing model file is a compile error} -body {
    set image [file join [make_scratch model] missing.vvp]
    compile_model $image [list [file join $project_root cells no_such_model.v] $testbench] -DCELL=no_such_model
} -returnCodes error -match glob -result {iverilog failed: *no_such_model.v*}

test model-missing-sample {a sample the testbench never printed is an error} -body {
    sample kolm__and3_domino_keeper_1 vector_000 never
} -returnCodes error -result {no sample for vector_000 never}

test model-unparsed-sample {a malformed sample line is an error} -body {
    parse_samples "sample vector_000 evaluate 2\ndone"
} -returnCodes error -result {unparsed line: sample vector_000 evaluate 2}

test model-unfinished {a log without "done" is an error} -body {
    parse_samples "sample vector_000 evaluate 0"
} -returnCodes error -result {the testbench did not finish}

remove_scratch
cleanupTests
