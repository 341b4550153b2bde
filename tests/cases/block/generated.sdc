create_clock -name clk -period 5.0 [get_ports clk]
create_generated_clock -name clk2 -source [get_pins {tree.replica/CLK}] -divide_by 1 [get_pins {tree.replica/X}]
create_generated_clock -name clk3 -source [get_pins tree.other/CLK] -divide_by 1 [get_pins tree.other/X]
