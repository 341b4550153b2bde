kolm run_deck test, an instance of a cell that the netlist lacks
Va a 0 {vdd}
X1 a b 0 nosuch
.control
op
print v(b)
.endc
.end
