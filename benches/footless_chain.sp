kolm footless chain, keeper cells into a footless cell on a replica precharge clock
* Signoff supplies the models, the corner's temperature, vdd and the extracted cells.

Vpwr vpwr 0 {vdd}
Vfootless vfootless 0 {vdd}

* CLK has a 4 ns period and rises at 1, 5 and 9 ns, with 50 ps edges from
* 20 % to 80 %. The level-1 data rise in the precharge before the second
* evaluate and fall in the precharge after it.
Vclk clk 0 pulse(0 {vdd} 1n 83.3p 83.3p 1.9167n 4n)
Vdata data 0 pwl(0 0 3.5n 0 3.5833n {vdd} 7.5n {vdd} 7.5833n 0)

* level 1: a keeper cell on each footless input
X1a data data data clk 0 0 vpwr vpwr x1a kolm__and3_domino_keeper_1
X1b data data data clk 0 0 vpwr vpwr x1b kolm__and3_domino_keeper_1
X1c data data data clk 0 0 vpwr vpwr x1c kolm__and3_domino_keeper_1

* The precharge clock is a replica keeper cell clocked by another replica,
* inputs tied high. One replica falls with level 1's X and leaves no margin.
Xreplica1 vpwr vpwr vpwr clk 0 0 vpwr vpwr pclk_first kolm__and3_domino_keeper_1
Xreplica2 vpwr vpwr vpwr pclk_first 0 0 vpwr vpwr pclk kolm__and3_domino_keeper_1

* level 2, on its own supply, and two more CLK pins on the precharge clock
Xdut x1a x1b x1c pclk 0 0 vfootless vfootless x2 kolm__and3_domino_footless_1
Xload1 0 0 0 pclk 0 0 vpwr vpwr load1 kolm__and3_domino_footless_1
Xload2 0 0 0 pclk 0 0 vpwr vpwr load2 kolm__and3_domino_footless_1
Cload x2 0 5f

.control
set num_threads=1
tran 1p 10n 0 2p

let low = 0.1 * v(vpwr)[0]
let half = 0.5 * v(vpwr)[0]
let high = 0.9 * v(vpwr)[0]

* second cycle: level 1 evaluates from 5 ns and precharges from 7 ns
meas tran clk_fall when v(clk)=$&half fall=2
meas tran x1_rise_low when v(x1a)=$&low rise=1
meas tran x1_fall_half when v(x1a)=$&half fall=1
meas tran x1_fall_low when v(x1a)=$&low fall=1
meas tran pclk_rise_high when v(pclk)=$&high rise=2
meas tran pclk_fall_high when v(pclk)=$&high fall=2
meas tran x2_rise_half when v(x2)=$&half rise=1

* The precharge PMOS is taken as on until the clock reaches 90 %, and the stack
* as on from the first input reaching 10 %.
let precharge_ps = 1e12 * (x1_fall_half - clk_fall)
let fall_margin_ps = 1e12 * (pclk_fall_high - x1_fall_low)
let fall_margin_pct = 100 * fall_margin_ps / precharge_ps
let rise_margin_ps = 1e12 * (x1_rise_low - pclk_rise_high)
if rise_margin_ps < 0
  meas tran supply_charge integ i(vfootless) from=$&x1_rise_low to=$&pclk_rise_high
  let contention_fc = -1e15 * supply_charge
else
  let contention_fc = 0
end
print precharge_ps fall_margin_ps fall_margin_pct rise_margin_ps contention_fc
.endc

.end
