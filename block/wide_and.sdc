# 200 MHz: the flops launch on the falling edge and the latches close on it
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk -clock_fall [get_ports {in[*]}]
set_output_delay 0.5 -clock clk [get_ports {out[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {in[*]}]
set_load 0.005 [get_ports {out[*]}]

# Footless precharge clocks. The replica keeper cells stop the clock at CLK
# as a flop would, so each replica's X gets a clock of its own with the same
# waveform, and its latency runs through the replica's CLK to X arcs.
foreach {replica name} {replica2a clk2_first replica2b clk2 replica3a clk3_first replica3b clk3} {
    set cell footless_and.$replica
    create_generated_clock -name $name -source [get_pins $cell/CLK] -divide_by 1 [get_pins $cell/X]
}

source $::env(KOLM_ROOT)/flow/kolm.sdc
