kolm charge sharing, footless domino AND3
* Signoff supplies the models, the corner's temperature, vdd and the extracted cell.

Vpwr vpwr 0 {vdd}
Xdut a b c clk 0 0 vpwr vpwr x kolm__and3_domino_footless_1

* Every input is low while CLK is low. B and C rise in the first evaluate with
* A = 0, which empties n1 and n2, and fall 0.3 ns before CLK falls. In the
* second evaluate B rises again, C stays low and A rises 0.3 ns after CLK.
* Edges are 83.3 ps ramps, 50 ps from 20 % to 80 %.
Vclk clk 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0 4n 0 4.0833n {vdd} 25n {vdd})
Va a 0 pwl(0 0 4.3n 0 4.3833n {vdd})
Vb b 0 pwl(0 0 1.2n 0 1.2833n {vdd} 2.7n {vdd} 2.7833n 0 4.15n 0 4.2333n {vdd})
Vc c 0 pwl(0 0 1.2n 0 1.2833n {vdd} 2.7n {vdd} 2.7833n 0)

.include $ROOT/benches/charge_sharing_figures.inc

.end
