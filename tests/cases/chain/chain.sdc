current_design chain_test
create_clock -name clk -period 4.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
