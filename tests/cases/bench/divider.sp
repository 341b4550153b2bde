kolm run_deck test, divider from vdd
Va a 0 {vdd}
X1 a b 0 divider
.control
op
let half_v = v(b)
print half_v
.endc
.end
