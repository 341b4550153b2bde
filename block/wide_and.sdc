# 200 MHz: the flops launch on the falling edge and the latches close on it
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 0.5 -clock clk -clock_fall [get_ports {in[*]}]
set_output_delay 0.5 -clock clk [get_ports {out[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {in[*]}]
set_load 0.005 [get_ports {out[*]}]

source $::env(KOLM_ROOT)/flow/kolm.sdc
