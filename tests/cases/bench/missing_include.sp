kolm run_deck test, an included file that does not exist
Va a 0 {vdd}
X1 a b 0 divider
.include $ROOT/tests/cases/bench/nosuch.inc
.control
op
let half_v = v(b)
print half_v
.endc
.end
