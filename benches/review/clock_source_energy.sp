kolm clock source energy, idle keeper domino AND3
* case 1: energy an ideal CLK source nets against the charge a real clock driver draws
* run: PDK_ROOT=/opt/pdk ngspice -b benches/review/clock_source_energy.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/kolm__and3_domino_keeper_1.spice
.temp 25

* supplies and idle data
Vpwr vpwr 0 1.8
Va a 0 0
Vb b 0 0
Vc c 0 0

* clock, 2 ns period, high for 1 ns between ramp midpoints
Vclk clk 0 pulse(0 1.8 0.5n 50p 50p 0.95n 2n)

Xcell a b c clk 0 0 vpwr vpwr x kolm__and3_domino_keeper_1
Cload x 0 5f

.control
set num_threads=1
* Max step 0.2 ps because at 1 ps the delivered charge is still off by about 1 %.
tran 0.2p 10n 0 0.2p

* one settled period, from CLK low through a full high phase and back
let start = 6n
let stop = 8n
let vdd = 1.8

let clk_out = -i(vclk)
let clk_out_positive = (abs(clk_out) + clk_out) / 2
let clk_power = v(clk) * clk_out
let vpwr_power = vdd * -i(vpwr)

meas tran clk_net integ clk_power from=$&start to=$&stop
meas tran clk_charge integ clk_out_positive from=$&start to=$&stop
meas tran vpwr_energy integ vpwr_power from=$&start to=$&stop

let clk_source_net_fj = clk_net * 1e15
let clk_source_delivered_fj = vdd * clk_charge * 1e15
let clk_pin_ff = clk_charge / vdd * 1e15
let clk_cv2_fj = clk_pin_ff * vdd * vdd
let vpwr_fj = vpwr_energy * 1e15
print clk_source_net_fj clk_source_delivered_fj clk_pin_ff clk_cv2_fj vpwr_fj
.endc

.end
