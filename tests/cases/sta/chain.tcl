# OpenSTA run on the chain, for tests/sta.test

set case_dir [file dirname [file normalize [info script]]]

read_liberty $::env(KOLM_KIT_LIBERTY)
read_liberty $::env(KOLM_LIBERTY)
read_verilog [file join $case_dir chain.v]
link_design -no_black_boxes chain
read_sdc [file join $case_dir chain.sdc]

# KOLM_LATENCIES holds pin and latency (ns) pairs, which move single CLK pins
foreach {pin latency} $::env(KOLM_LATENCIES) {
    set_clock_latency $latency [get_pins $pin]
}

# KOLM_CHECKS holds a name, max or min, rise or fall, and the data pin of each check
foreach {name delay transition pin} $::env(KOLM_CHECKS) {
    puts "==== check $name"
    report_checks -path_delay $delay -${transition}_to [get_pins $pin] \
        -format full_clock_expanded -fields {slew cap input_pins} -digits 5
}

# Clock network
puts "==== clock network"
foreach pin [get_pins *] {
    set clocks [lmap clock [get_property $pin clocks] {get_name $clock}]
    if {$clocks ne ""} {
        puts "clock_pin [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]] $clocks"
    }
}
