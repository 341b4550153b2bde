kolm charge sharing, keeper domino AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Vpwr vpwr 0 {vdd}

* Edges are 83.3 ps ramps, 50 ps from 20 % to 80 %. The first evaluate (A = 0)
* empties n1 and n2, C falls in the precharge after it, and A rises 0.3 ns
* into the second evaluate.
Vclk clk 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0 4n 0 4.0833n {vdd} 25n {vdd})
Va a 0 pwl(0 0 4.3n 0 4.3833n {vdd})
Vb b 0 {vdd}
Vc c 0 pwl(0 {vdd} 3.2n {vdd} 3.2833n 0)

Xdut a b c clk 0 0 vpwr vpwr x kolm__and3_domino_keeper_1
Cload x 0 5f

.control
set num_threads=1
tran 1p 24.5n 0 2p

* window of 20 ns from A's rise
meas tran supply find v(vpwr) at=1n
meas tran out_peak max v(x) from=4.3n to=24.3n
meas tran dyn_min_v min v(xdut.dyn) from=4.3n to=24.3n
meas tran dyn_end find v(xdut.dyn) at=24.3n
meas tran dyn_before find v(xdut.dyn) at=4.3n
meas tran dyn_first_min min v(xdut.dyn) from=4.3n to=5.3n
meas tran n1_at_a find v(xdut.n1) at=4.3n
meas tran n2_at_a find v(xdut.n2) at=4.3n

* The first drop is the charge-sharing dip alone, taken within 1 ns of A rising
* before leakage adds to it, for the cross-check against the charge division.
let out_peak_pct = 100 * out_peak / supply
let dyn_min_pct = 100 * dyn_min_v / supply
let dyn_end_pct = 100 * dyn_end / supply
let emptied_v = max(n1_at_a, n2_at_a)
let dyn_first_drop_v = dyn_before - dyn_first_min
print out_peak_pct dyn_min_pct dyn_end_pct emptied_v dyn_first_drop_v
.endc

.end
