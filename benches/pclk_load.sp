kolm precharge clock cell at the heaviest and lightest earlier-stage X nets
* Signoff supplies the models, the corner's temperature, vdd and the extracted cells.

* A pclk cell clocks level 1 from CLKD and a footless cell from PCLK, with
* six more keeper CLK pins and 15 fF of wire on CLKD. Level 1's X on A carries
* the 14 fF that the block allows on an earlier-stage X net (13.2 fF and the
* footless pin), and the X on B only its pin. CLK has a 5 ns period with
* 50 ps edges from 20 % to 80 %, and the data rise in the first precharge.

Vpwr vpwr 0 {vdd}
Vclock clock 0 pulse(0 {vdd} 1n 83.3p 83.3p 2.4167n 5n)
Xdriver clock 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4
Vdata data 0 pwl(0 0 4n 0 4.0833n {vdd} 9n {vdd} 9.0833n 0)

Xpclk clk 0 0 vpwr vpwr clkd pclk kolm__domino_pclk_1
Xheavy data data data clkd 0 0 vpwr vpwr x_heavy kolm__and3_domino_keeper_1
Xlight data data data clkd 0 0 vpwr vpwr x_light kolm__and3_domino_keeper_1
Xother data data data clkd 0 0 vpwr vpwr x_other kolm__and3_domino_keeper_1
Xclkd1 0 0 0 clkd 0 0 vpwr vpwr open1 kolm__and3_domino_keeper_1
Xclkd2 0 0 0 clkd 0 0 vpwr vpwr open2 kolm__and3_domino_keeper_1
Xclkd3 0 0 0 clkd 0 0 vpwr vpwr open3 kolm__and3_domino_keeper_1
Xclkd4 0 0 0 clkd 0 0 vpwr vpwr open4 kolm__and3_domino_keeper_1
Xclkd5 0 0 0 clkd 0 0 vpwr vpwr open5 kolm__and3_domino_keeper_1
Xclkd6 0 0 0 clkd 0 0 vpwr vpwr open6 kolm__and3_domino_keeper_1
Cclkd clkd 0 15f
Cheavy x_heavy 0 13.2f

Xfootless x_heavy x_light x_other pclk 0 0 vpwr vpwr x2 kolm__and3_domino_footless_1
Xpclk2 0 0 0 pclk 0 0 vpwr vpwr open7 kolm__and3_domino_footless_1
Xpclk3 0 0 0 pclk 0 0 vpwr vpwr open8 kolm__and3_domino_footless_1
Cpclk pclk 0 5f
Cx2 x2 0 5f

.control
set num_threads=1
tran 1p 12n 0 2p

let low = 0.1 * v(vpwr)[0]
let half = 0.5 * v(vpwr)[0]
let high = 0.9 * v(vpwr)[0]

* second evaluate from 6 ns, precharge from 8.5 ns
meas tran clkd_fall when v(clkd)=$&half fall=2
meas tran heavy_fall_half when v(x_heavy)=$&half fall=1
meas tran heavy_fall_low when v(x_heavy)=$&low fall=1
meas tran replica_fall_low when v(xpclk.r)=$&low fall=2
meas tran light_rise_low when v(x_light)=$&low rise=1
meas tran pclk_rise_high when v(pclk)=$&high rise=2
meas tran pclk_fall_high when v(pclk)=$&high fall=2

let precharge_ps = 1e12 * (heavy_fall_half - clkd_fall)
let replica_lag_ps = 1e12 * (replica_fall_low - heavy_fall_low)
let fall_margin_ps = 1e12 * (pclk_fall_high - heavy_fall_low)
let fall_margin_pct = 100 * fall_margin_ps / precharge_ps
let rise_margin_ps = 1e12 * (light_rise_low - pclk_rise_high)
print precharge_ps replica_lag_ps fall_margin_ps fall_margin_pct rise_margin_ps
.endc

.end
