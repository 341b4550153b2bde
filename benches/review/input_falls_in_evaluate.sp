kolm input falling during evaluate, keeper domino AND3
* case 2: A falls after CLK rises with A = B = C = 1, against A falling before CLK rises
* run: PDK_ROOT=/opt/pdk ngspice -b benches/review/input_falls_in_evaluate.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/extracted/kolm__and3_domino_keeper_1.spice
.temp 25

* supplies and clock
Vpwr vpwr 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 3.35n 1.8 3.4n 0)
Vb b 0 1.8
Vc c 0 1.8

* A falls 0.3 ns into evaluate
Va a 0 pwl(0 1.8 1.3n 1.8 1.35n 0)
Xlate a b c clk 0 0 vpwr vpwr x kolm__and3_domino_keeper_1
Cload x 0 5f

* control, A falls during precharge
Va_early a_early 0 pwl(0 1.8 0.5n 1.8 0.55n 0)
Xearly a_early b c clk 0 0 vpwr vpwr x_early kolm__and3_domino_keeper_1
Cload_early x_early 0 5f

.control
set num_threads=1
tran 1p 5n 0 2p

meas tran x_at_a_fall find v(x) at=1.29n
meas tran x_evaluate_end find v(x) at=3.34n
meas tran dyn_evaluate_end find v(xlate.dyn) at=3.34n
meas tran x_precharged find v(x) at=4.4n
meas tran x_early_evaluate_end find v(x_early) at=3.34n
meas tran clk_to_x trig v(clk) val=0.9 rise=1 targ v(x) val=0.9 rise=1

let x_before_a_falls_v = x_at_a_fall
let x_end_of_evaluate_v = x_evaluate_end
let dyn_end_of_evaluate_v = dyn_evaluate_end
let x_after_precharge_v = x_precharged
let x_control_end_of_evaluate_v = x_early_evaluate_end
let clk_to_x_rise_ps = clk_to_x * 1e12
print x_before_a_falls_v x_end_of_evaluate_v dyn_end_of_evaluate_v x_after_precharge_v x_control_end_of_evaluate_v clk_to_x_rise_ps
.endc

.end
