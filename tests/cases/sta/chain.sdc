# Clocks of the chain at 200 MHz

create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# The clock is propagated rather than ideal, so that the keeper and footless
# CLK pins see its edges after the pclk cell's CLK to CLKD and CLK to PCLK
# delays. An ideal clock would put them at the edges of clk itself.
set_propagated_clock [all_clocks]

# The library's exceptions, or the empty stand-in when the case runs without them
source $::env(KOLM_EXCEPTIONS)
