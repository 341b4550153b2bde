# Clocks of the chain at 200 MHz

create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# Replica precharge clock
create_generated_clock -name clk2_first -source [get_ports clk] -divide_by 1 [get_pins replica2a/X]
create_generated_clock -name clk2 -source [get_pins replica2a/X] -master_clock clk2_first \
    -divide_by 1 [get_pins replica2b/X]

# The clocks are propagated rather than ideal. An ideal generated clock has
# no latency at its own pin, so the footless CLK would see the edges of clk
# itself instead of edges that come after the two replicas.
set_propagated_clock [all_clocks]

# The library's exceptions, or the empty stand-in when the case runs without them
source $::env(KOLM_EXCEPTIONS)
