kolm run_deck test, a measure outside the run
Va a 0 {vdd}
X1 a b 0 divider
.control
tran 10p 1n
meas tran late find v(b) at=5n
print late
.endc
.end
