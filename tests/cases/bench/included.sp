kolm run_deck test, divider measured by an included file
Va a 0 {vdd}
X1 a b 0 divider
.include $ROOT/tests/cases/bench/divider_measure.inc
.end
